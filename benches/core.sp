* core: loop gain of tislew_core alone into 10 pF
.include $ROOT/circuits/tislew_bias.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 {vdd}
VIN  in0  0 {vdd/2}
XIN  in0  in  tislew_src
XVM  in0  vmid tislew_src
XB vdd 0 vbp vcp vcn vbn tislew_bias
* controls behind 2 kOhm: normal mode, code 16
VLO lo 0 0
VHI hi 0 {vdd}
RS  srch  lo 2k
RSB srchb hi 2k
RO  open  lo 2k
ROB openb hi 2k
R4  t4  hi 2k
R4B t4b lo 2k
R3  t3  lo 2k
R3B t3b hi 2k
R2  t2  lo 2k
R2B t2b hi 2k
R1  t1  lo 2k
R1B t1b hi 2k
R0  t0  lo 2k
R0B t0b hi 2k
XC vdd 0 in fb out vmid vbp vcp vcn vbn srch srchb open openb
+ t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b tislew_core
* fb drives only gates, so the probe reads T = -v(out)/v(fb)
VPR out fb DC 0 AC 1
CL  out 0 10p
* hint the reference's live state
.nodeset v(vbn)=0.7 v(vbp)={vdd-0.8} v(vcn)=1.0 v(vcp)={vdd-1.15}
.control
set num_threads=1
op
print v(out) v(in) -i(vdd)*1e6
ac dec 40 100 1g
let t = -v(out)/v(fb)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac a0_db find mag at=100
meas ac ugb when mag=0
meas ac ph_ugb find ph at=ugb
let pm_10p_deg = 180+ph_ugb
let ugb_mhz = ugb/1e6
echo "a0_db = $&a0_db"
echo "ugb_10p_mhz = $&ugb_mhz"
echo "pm_10p_deg = $&pm_10p_deg"
.endc
.end
