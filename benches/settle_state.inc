* SETTLE STATE
* Below 60 C the feedback elements and junctions tie p and n through femtosiemens, which the
* solver cannot resolve at 1e-15 gmin. These stand for what the settle pulse leaves (p on vcm,
* n on out); at 1 mHz they are 6e21 Ohm.
lholdp xdut.vcm xdut.p 1e24
lholdn out xdut.n 1e24
.include recover_idle.inc
