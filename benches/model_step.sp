tislew model fit, boosted and unboosted steps into the line
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc

.param tramp=20u tlow=30u trise=40u tfall=50u tsmall=60u tstop=70u tei=10n
.param vm={vdd/2} va=0.3 vb=2.7 vsmall=0.05

VDD  vdd  0 PWL(0 0 {tramp} {vdd})
VDDL vddl 0 PWL(0 0 {tramp} {vddl})

* boosted channel: normal mode, IN steps
VIN  in0  0 PWL(0 0 {tramp} {vm} {tlow} {vm} {tlow+tei} {va} {trise} {va} {trise+tei} {vb}
+ {tfall} {vb} {tfall+tei} {va} {tsmall} {va} {tsmall+tei} {va+vsmall})
VMB  mb0  0 PWL(0 0 {tramp} {vm})
XSB  in0  inb  tislew_src
XMB  mb0  midb tislew_src
XLB  vddl 0 b4 b3 b2 b1 b0 sb ob tislew_logic_fixed code=16 srch=0 open=0
XB   vdd 0 vddl inb outb outb midb b4 b3 b2 b1 b0 sb ob cmpb tislew
XNB  outb farb tislew_line
XKB  kbb cmpb vddl 0 sg13g2_buf_1

* unboosted channel: search follower phase, so VMID is the input and the boost is off
VMU  mu0  0 PWL(0 0 {tramp} {vm} {tlow} {vm} {tlow+tei} {va} {trise} {va} {trise+tei} {vb}
+ {tfall} {vb} {tfall+tei} {va})
VIU  iu0  0 PWL(0 0 {tramp} {vm})
XSU  iu0  inu  tislew_src
XMU  mu0  midu tislew_src
XLU  vddl 0 u4 u3 u2 u1 u0 su ou tislew_logic_fixed code=16 srch=1 open=0
XU   vdd 0 vddl inu outu outu midu u4 u3 u2 u1 u0 su ou cmpu tislew
XNU  outu faru tislew_line
XKU  kbu cmpu vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(inb) v(outb) v(farb) v(midu) v(outu)
tran 2n 70u 0 5n

* near-end slew, 20% to 80% of each step
meas tran tr1 when v(outb)=0.78 rise=1 from=40u
meas tran tr2 when v(outb)=2.22 rise=1 from=40u
meas tran tf1 when v(outb)=2.22 fall=1 from=50u
meas tran tf2 when v(outb)=0.78 fall=1 from=50u
meas tran ur1 when v(outu)=0.78 rise=1 from=40u
meas tran ur2 when v(outu)=2.22 rise=1 from=40u
meas tran uf1 when v(outu)=2.22 fall=1 from=50u
meas tran uf2 when v(outu)=0.78 fall=1 from=50u
let slew_rise_vus = 1.44/(tr2 - tr1)*1e-6
let slew_fall_vus = 1.44/(tf2 - tf1)*1e-6
let unboosted_rise_vus = 1.44/(ur2 - ur1)*1e-6
let unboosted_fall_vus = 1.44/(uf2 - uf1)*1e-6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "unboosted_rise_vus = $&unboosted_rise_vus"
echo "unboosted_fall_vus = $&unboosted_fall_vus"

* waveforms on an even 2 ns grid for the fit
linearize v(inb) v(outb) v(farb) v(midu) v(outu)
set wr_singlescale
set wr_vecnames
wrdata model_step.data v(inb) v(outb) v(farb) v(midu) v(outu)
.endc
.end
