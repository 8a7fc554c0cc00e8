* loop: loop gain by a probe in the feedback wire
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VIN  in0  0 {vdd/2}
* inputs from a resistor-string tap
XIN1 in0  in1 tislew_src
XIN2 in0  in2 tislew_src
XM1  in0  vm1 tislew_src
XM2  in0  vm2 tislew_src
* fb drives only gates, so the probe reads T = -v(out)/v(fb)
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed code=16 srch=0 open=0
* into the line
X1 vdd 0 vddl in1 out1 fb1 vm1 t4 t3 t2 t1 t0 srch open cmp1 tislew
VPR1 out1 fb1 DC 0 AC 1
XLN out1 far1 tislew_line
* into 10 pF
X2 vdd 0 vddl in2 out2 fb2 vm2 t4 t3 t2 t1 t0 srch open cmp2 tislew
VPR2 out2 fb2 DC 0 AC 1
C10 out2 0 10p
XCB1 cb1 cmp1 vddl 0 sg13g2_buf_1
XCB2 cb2 cmp2 vddl 0 sg13g2_buf_1
* hint the reference's live state: its start-up acts on the supply ramp, and an operating
* point can land in the zero-current state
.nodeset v(X1.vbn)=0.7 v(X1.vbp)={vdd-0.8} v(X1.vcn)=1.0 v(X1.vcp)={vdd-1.15}
.nodeset v(X2.vbn)=0.7 v(X2.vbp)={vdd-0.8} v(X2.vcn)=1.0 v(X2.vcp)={vdd-1.15}
.control
set num_threads=1
op
ac dec 40 100 1g
let t1 = -v(out1)/v(fb1)
let t2 = -v(out2)/v(fb2)
let m1 = db(t1)
let m2 = db(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac a0_line find m1 at=100
meas ac ugb_line when m1=0
meas ac ph_line find p1 at=ugb_line
meas ac ugb_10p when m2=0
meas ac ph_10p find p2 at=ugb_10p
let pm_line_deg = 180+ph_line
let pm_10p_deg = 180+ph_10p
let ugb_line_mhz = ugb_line/1e6
let ugb_10p_mhz = ugb_10p/1e6
echo "a0_db = $&a0_line"
echo "ugb_line_mhz = $&ugb_line_mhz"
echo "ugb_10p_mhz = $&ugb_10p_mhz"
echo "pm_line_deg = $&pm_line_deg"
echo "pm_10p_deg = $&pm_10p_deg"
.endc
.end
