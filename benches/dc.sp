* dc: follower error over the input range
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VIN  in0  0 {vdd/2}
* inputs from a resistor-string tap
XIN1 in0  in1 tislew_src
XIN2 in0  in2 tislew_src
VM   vm0  0 {vdd/2}
XM1  vm0  vm1 tislew_src
XM2  vm0  vm2 tislew_src
* code 16 and code 20: four codes' shift gives gm near the rails
XLA vddl 0 a4 a3 a2 a1 a0 srch open tislew_logic_fixed code=16 srch=0 open=0
XLB vddl 0 b4 b3 b2 b1 b0 srch open tislew_logic_fixed code=20 srch=0 open=0
X1 vdd 0 vddl in1 out1 out1 vm1 a4 a3 a2 a1 a0 srch open cmp1 tislew
X2 vdd 0 vddl in2 out2 out2 vm2 b4 b3 b2 b1 b0 srch open cmp2 tislew
XLN1 out1 far1 tislew_line
XLN2 out2 far2 tislew_line
XCB1 cb1 cmp1 vddl 0 sg13g2_buf_1
XCB2 cb2 cmp2 vddl 0 sg13g2_buf_1
* hint the reference's live state: its start-up acts on the supply ramp, and an operating
* point can land in the zero-current state
.nodeset v(X1.vbn)=0.7 v(X1.vbp)={vdd-0.8} v(X1.vcn)=1.0 v(X1.vcp)={vdd-1.15}
.nodeset v(X2.vbn)=0.7 v(X2.vbp)={vdd-0.8} v(X2.vcn)=1.0 v(X2.vcp)={vdd-1.15}
* raise the dc iteration limits: at tt the extracted core needs more than 50 newton steps from
* 2.82 V to 2.83 V, and from a cold start at 2.83 V only the transient fallback converges
.options itl1=500 itl2=500
* raise the shunt to 10 TOhm here: at the shared 10 GOhm each node on IN's net draws about
* 0.3 nA, which is most of the input current that this bench reports
.options rshunt=1e13
.control
set num_threads=1
* skip the first newton attempt and run the transient fallback in 50 ns steps to 40 us, as the
* loop bench does: at ss_cold every stepping method failed on the extracted core and the default
* fallback stopped on "timestep too small"
optran 0 1 1 50n 40u 0
let vd = @vdd[dc]
let vmax = vd-0.1
dc vin 0.1 $&vmax 0.01
let vlo = 0.3
let vhi = vd-0.3
let vmid = vd/2
let e = abs(v(out1)-v(in0))
meas dc emax max e
let err_mv = emax*1e3
let d = v(out2)-v(out1)
meas dc dlo find d at=$&vlo
meas dc dmid find d at=$&vmid
meas dc dhi find d at=$&vhi
let ratio_lo = dlo/dmid
let ratio_hi = dhi/dmid
let lsb_mid_mv = dmid/4*1e3
let iin = abs(i(vin))
meas dc iinmax max iin
let in_na = iinmax*1e9
echo "err_mv = $&err_mv"
echo "lsb_mid_mv = $&lsb_mid_mv"
echo "gm_ratio_lo = $&ratio_lo"
echo "gm_ratio_hi = $&ratio_hi"
echo "in_na = $&in_na"
.endc
.end
