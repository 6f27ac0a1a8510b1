Block figures for the channel model: op-amp with its bias, feedback element and capacitor unit
* MODELS AND CELLS

* SUPPLIES AND REFERENCES
* every block has a supply of its own, so each current is read alone
vdd vdd 0 {vdd}
vwide vdd_wide 0 {vdd}
vlow vdd_low 0 {vdd}
vhalf half 0 {vdd/2}
iref_wide vdd iref_wide 1u
rref_wide vdd iref_wide 100meg
iref_low vdd iref_low 1u
rref_low vdd iref_low 100meg
iref_element vdd iref_element 1u
rref_element vdd iref_element 100meg

* CONTROL PINS
vhigh high 0 {vdd}
vzero zero 0 0
xhigh1 high 0 0 vdd vdd highb sky130_fd_sc_hd__inv_1
xhigh2 highb 0 0 vdd vdd on sky130_fd_sc_hd__inv_1
xzero1 zero 0 0 vdd vdd zerob sky130_fd_sc_hd__inv_1
xzero2 zerob 0 0 vdd vdd off sky130_fd_sc_hd__inv_1

* OP-AMP, WIDE-BAND
* open loop with unity feedback at DC only, as in the op-amp bench
xbias_wide iref_wide vcp_w vpf_w vcm_w vwh_w vwl_w vch_w vcl_w vbr_w vdd_wide 0 bias
xlines_wide iref_wide vbr_w vpf_w vcm_w on off vbp_w vbn_w vcn_w vabp_w vabn_w vdd_wide 0 distributor
xamp_wide open_p_w open_n_w open_out_w vbp_w vbn_w vcn_w vcp_w vabp_w vabn_w vdd_wide 0 opamp
vopen_wide open_p_w vcm_w dc 0 ac 1
ropen_wide open_out_w open_n_w 1e9
copen_wide open_n_w vcm_w 1
rl_wide open_out_w half 22k
cl_wide open_out_w half 13.5p

* OP-AMP, LOW-POWER
xbias_low iref_low vcp_l vpf_l vcm_l vwh_l vwl_l vch_l vcl_l vbr_l vdd_low 0 bias
xlines_low iref_low vbr_l vpf_l vcm_l off off vbp_l vbn_l vcn_l vabp_l vabn_l vdd_low 0 distributor
xamp_low open_p_l open_n_l open_out_l vbp_l vbn_l vcn_l vcp_l vabp_l vabn_l vdd_low 0 opamp
vopen_low open_p_l vcm_l dc 0 ac 1
ropen_low open_out_l open_n_l 1e9
copen_low open_n_l vcm_l 1
rl_low open_out_l half 22k
cl_low open_out_l half 13.5p

* OUTPUT SWING
* copies with no feedback on the same bias; their supplies stay out of the currents above
vswing vdd_swing 0 {vdd}
xswing_wide swing_p_w vcm_w swing_out_w vbp_w vbn_w vcn_w vcp_w vabp_w vabn_w vdd_swing 0 opamp
vswing_wide swing_p_w vcm_w dc 0
rswing_wide swing_out_w half 22k
xswing_low swing_p_l vcm_l swing_out_l vbp_l vbn_l vcn_l vcp_l vabp_l vabn_l vdd_swing 0 opamp
vswing_low swing_p_l vcm_l dc 0
rswing_low swing_out_l half 22k

* FEEDBACK ELEMENT
* the n-side pseudo-resistor and settle switch, a on n and b on out, with out held at vcm
xbias_element iref_element vcp_e vpf_e vcm_e vwh_e vwl_e vch_e vcl_e vbr_e vdd 0 bias
velement element_a vcm_e dc 0 ac 1
vreturn vcm_e element_b dc 0
xprbias_element vcm_e vfb_e vbr_e 0 vdd 0 prbias
xpr element_a element_b vfb_e vcm_e vdd pseudores
xset element_a element_b off vcm_e vdd 0 tsettle
vclosed closed_a vcm_e dc 0 ac 1
vclosed_return vcm_e closed_b dc 0
xpr_closed closed_a closed_b vfb_e vcm_e vdd pseudores
xset_closed closed_a closed_b on vcm_e vdd 0 tsettle

* CAPACITOR UNIT
* the script adds one unit of the channel's array here, as drawn in the channel netlist
vunit unit_top 0 dc 0 ac 1

* MEASUREMENTS
.control
op
let idd_wide = -i(vwide)
let idd_low = -i(vlow)
let vcm_ratio = v(vcm_e) / v(vdd)
echo "idd_wide_a = $&idd_wide"
echo "idd_low_a = $&idd_low"
echo "vcm_ratio = $&vcm_ratio"

ac dec 20 1m 100meg
wrdata open_wide.txt v(open_out_w) v(open_p_w) v(open_n_w) i(vopen_wide)
wrdata open_low.txt v(open_out_l) v(open_p_l) v(open_n_l) i(vopen_low)
wrdata element.txt i(vreturn) i(vclosed_return) i(vunit)

* input-referred spectra; each noise run makes two plots, the spectrum first
noise v(open_out_w) vopen_wide dec 10 0.1 100k
setplot noise1
wrdata noise_wide.txt inoise_spectrum
noise v(open_out_l) vopen_low dec 10 0.1 100k
setplot noise3
wrdata noise_low.txt inoise_spectrum

* two operating points a copy, far past its offset on either side
alter vswing_wide dc = 50m
alter vswing_low dc = 50m
op
echo "swing_high_wide = $&v(swing_out_w)"
echo "swing_high_low = $&v(swing_out_l)"
alter vswing_wide dc = -50m
alter vswing_low dc = -50m
op
echo "swing_low_wide = $&v(swing_out_w)"
echo "swing_low_low = $&v(swing_out_l)"
.endc
.end
