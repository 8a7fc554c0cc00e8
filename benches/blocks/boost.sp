* boost detector against the gap
* tislew_boost on the channel's own bias, three copies with IN at 0.3 V, mid-supply and
* VDD - 0.3 V; OUT = IN - gap, the gap swept slowly from -1.2 V to 1.2 V (DC). The line current
* is read in the BP diode (the current that each tail receives); g_b is the total into both
* tails (twice its slope), the figure that sets the boost loop's crossover.
.include $ROOT/circuits/tislew_boost.sp
VDD vdd 0 {vdd}
XB vdd 0 vbp vcp vcn vbn tislew_bias
.nodeset v(vbn)=0.7 v(vbp)={vdd-0.8} v(vcn)=1.0 v(vcp)={vdd-1.15}
VS  srch 0 0
VSB srchb 0 {vdd}
VG g 0 0
VI1 in1 0 0.3
VI2 in2 0 {vdd/2}
VI3 in3 0 {vdd-0.3}
* bench stimulus: OUT = IN - gap
EO1 out1 0 in1 g 1
EO2 out2 0 in2 g 1
EO3 out3 0 in3 g 1
XBO1 vdd 0 in1 out1 bn1 bp1 vbp vbn srch srchb tislew_boost
XBO2 vdd 0 in2 out2 bn2 bp2 vbp vbn srch srchb tislew_boost
XBO3 vdd 0 in3 out3 bn3 bp3 vbp vbn srch srchb tislew_boost
.control
set num_threads=1
op
print v(vbn) v(vbp)
save v(g) @n.xbo1.xbpd.nsg13_hv_pmos[ids] @n.xbo2.xbpd.nsg13_hv_pmos[ids] @n.xbo3.xbpd.nsg13_hv_pmos[ids]
save @n.xbo2.xbnd.nsg13_hv_nmos[ids] @n.xbo2.xbsd.nsg13_hv_nmos[ids]
dc VG -1.2 1.2 5m
let i1 = abs(@n.xbo1.xbpd.nsg13_hv_pmos[ids])
let i2 = abs(@n.xbo2.xbpd.nsg13_hv_pmos[ids])
let i3 = abs(@n.xbo3.xbpd.nsg13_hv_pmos[ids])
let in2 = abs(@n.xbo2.xbnd.nsg13_hv_nmos[ids])
let is2 = abs(@n.xbo2.xbsd.nsg13_hv_nmos[ids])
wrdata boost_dc.txt i1 i2 i3 in2 is2
.endc
.end
