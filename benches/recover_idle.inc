* RECOVER IDLE
* recover's stretcher held at vss, as it rests with out inside its window. Without this the
* solver's gmin and source stepping drive out and the edge detectors through states where recover
* fires, closes the settle switches and reopens them, and the operating point fails.
vrecoveridle xdut.xrecover.hold 0 0
