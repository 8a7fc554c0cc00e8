* steps near the rails and across, on the line and into 10 pF
* The channel (own bias, code 15, normal mode) twice: X1 on the line, X2 on 10 pF with 1 MOhm.
* The supplies ramp from 0 in 20 us (the bias's start-up; the operating point of a powered
* channel near the top rail did not converge); then IN through the DAC source model: VDD-0.3, VDD-0.8, VDD-0.3, 0.3, 0.8, 0.3, VDD-0.3, 10 us a
* level (design review R11: the fall from VDD-0.3 V latched the first landing at VDD).
* scripts/boost_steps.py prints, for each step, the delay to 10% of the step at the near end,
* the far-end error 5 us after it, the overshoot and swings into 10 pF, the level 9.9 us after
* it (a latch shows there) and the boost line's peak current.
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
.param tl=10u t0=30u tei=10n tr=20u
.param va={vdd-0.3} vb={vdd-0.8} vc=0.3 vd=0.8
VDD  vdd  0 PWL(0 0 {tr} {vdd})
VDDL vddl 0 PWL(0 0 {tr} {vddl})
VM   vm0  0 PWL(0 0 {tr} {vdd/2})
XM1  vm0  vm1 tislew_src
XM2  vm0  vm2 tislew_src
VIN  in0  0 PWL(0 0 {tr} {va} {t0} {va} {t0+tei} {vb} {t0+tl} {vb} {t0+tl+tei} {va}
+ {t0+2*tl} {va} {t0+2*tl+tei} {vc} {t0+3*tl} {vc} {t0+3*tl+tei} {vd}
+ {t0+4*tl} {vd} {t0+4*tl+tei} {vc} {t0+5*tl} {vc} {t0+5*tl+tei} {va})
XIN1 in0  in1 tislew_src
XIN2 in0  in2 tislew_src
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed code=15 srch=0 open=0
X1 vdd 0 vddl in1 out1 out1 vm1 t4 t3 t2 t1 t0 srch open cmp1 tislew
XLN out1 far1 tislew_line
X2 vdd 0 vddl in2 out2 out2 vm2 t4 t3 t2 t1 t0 srch open cmp2 tislew
C10 out2 0 10p
R10 out2 0 1meg
XCB1 cb1 cmp1 vddl 0 sg13g2_buf_1
XCB2 cb2 cmp2 vddl 0 sg13g2_buf_1
.csparam tstop={t0+6*tl}
.csparam vdd={vdd}
.control
set num_threads=1
save v(in0) v(in1) v(out1) v(far1) v(in2) v(out2) v(x1.xc.gp) v(x1.xc.gn) v(x2.xc.gp) v(x2.xc.gn)
save @n.x1.xc.xbo.xbpd.nsg13_hv_pmos[ids] @n.x2.xc.xbo.xbpd.nsg13_hv_pmos[ids]
tran 2n $&tstop 0 5n
let ib1 = abs(@n.x1.xc.xbo.xbpd.nsg13_hv_pmos[ids])
let ib2 = abs(@n.x2.xc.xbo.xbpd.nsg13_hv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata steps.data v(in0) v(out1) v(far1) v(out2) ib1 ib2 v(x1.xc.gp) v(x1.xc.gn)
shell python3 $ROOT/scripts/boost_steps.py steps.data $&vdd
.endc
.end
