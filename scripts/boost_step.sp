tislew boosted and unboosted step into the line
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc

.param tramp=20u ta=40u tb=60u tstop=80u tei=10n
.param vlo=0.3 vhi=2.7

* supplies and mid-supply
VDD  vdd  0 PWL(0 0 {tramp} {vdd})
VDDL vddl 0 PWL(0 0 {tramp} {vddl})
VM   vm0  0 PWL(0 0 {tramp} {vdd/2})
XM1  vm0  vmid1 tislew_src

* the step
VIN  in0  0 PWL(0 0 {tramp} {vlo} {ta} {vlo} {ta+tei} {vhi} {tb} {vhi} {tb+tei} {vlo})
XIN1 in0  in1 tislew_src
XIN2 in0  in2 tislew_src
XM2  in0  vmid2 tislew_src

* boosted: normal mode
XL1 vddl 0 a4 a3 a2 a1 a0 srch1 open1 tislew_logic_fixed code=16 srch=0 open=0
X1 vdd 0 vddl in1 out1 out1 vmid1 a4 a3 a2 a1 a0 srch1 open1 cmp1 tislew
XLN1 out1 far1 tislew_line
XCB1 cb1 cmp1 vddl 0 sg13g2_buf_1

* unboosted: SRCH=1 holds the boost off and the input pair follows VMID, so VMID carries the step
XL2 vddl 0 b4 b3 b2 b1 b0 srch2 open2 tislew_logic_fixed code=16 srch=1 open=0
X2 vdd 0 vddl in2 out2 out2 vmid2 b4 b3 b2 b1 b0 srch2 open2 cmp2 tislew
XLN2 out2 far2 tislew_line
XCB2 cb2 cmp2 vddl 0 sg13g2_buf_1

.csparam ta={ta}
.csparam tb={tb}
.csparam tstop={tstop}

.save v(in1) v(out1) v(far1) v(out2) v(far2)

.control
set num_threads=1
tran 10n $&tstop

* near-end slew, 20% to 80% of the 0.3 V to 2.7 V step
meas tran r1 when v(out1)=0.78 rise=1 td=$&ta
meas tran r2 when v(out1)=2.22 rise=1 td=$&ta
meas tran f1 when v(out1)=2.22 fall=1 td=$&tb
meas tran f2 when v(out1)=0.78 fall=1 td=$&tb
meas tran q1 when v(out2)=0.78 rise=1 td=$&ta
meas tran q2 when v(out2)=2.22 rise=1 td=$&ta
meas tran g1 when v(out2)=2.22 fall=1 td=$&tb
meas tran g2 when v(out2)=0.78 fall=1 td=$&tb
let slew_boost_rise_vus = 1.44/(r2 - r1)/1e6
let slew_boost_fall_vus = 1.44/(f2 - f1)/1e6
let slew_plain_rise_vus = 1.44/(q2 - q1)/1e6
let slew_plain_fall_vus = 1.44/(g2 - g1)/1e6
echo "slew_boost_rise_vus = $&slew_boost_rise_vus"
echo "slew_boost_fall_vus = $&slew_boost_fall_vus"
echo "slew_plain_rise_vus = $&slew_plain_rise_vus"
echo "slew_plain_fall_vus = $&slew_plain_fall_vus"

set tplot = $curplot
let n_all = length(time)
let n_pre = floor(n_all - mean(time ge ta - 2e-6)*n_all + 0.5)
let w_t = time[n_pre, n_all-1]
let w_in = v(in1)[n_pre, n_all-1]
let w_out1 = v(out1)[n_pre, n_all-1]
let w_far1 = v(far1)[n_pre, n_all-1]
let w_out2 = v(out2)[n_pre, n_all-1]
let w_far2 = v(far2)[n_pre, n_all-1]
setplot new
let time_s = {$tplot}.w_t
let in_v = {$tplot}.w_in
let out_boost_v = {$tplot}.w_out1
let far_boost_v = {$tplot}.w_far1
let out_plain_v = {$tplot}.w_out2
let far_plain_v = {$tplot}.w_far2
setscale time_s
set wr_singlescale
set wr_vecnames
wrdata boost_step.data in_v out_boost_v far_boost_v out_plain_v far_plain_v
setplot $tplot
.endc
.end
