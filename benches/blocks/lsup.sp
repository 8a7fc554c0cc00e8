* lsup: flip times, power-up states and pull ratio of the up shifter

.subckt lsbench VDDX VDDLX AIN Y YB VDUT
Ibn VDDX nbn 0.5u
XMbn nbn nbn 0 0 sg13_hv_nmos w=2u l=4u
XMbm vbp nbn 0 0 sg13_hv_nmos w=2u l=4u
XMbp vbp vbp VDDX VDDX sg13_hv_pmos w=6u l=4u
Xbuf a AIN VDDLX 0 sg13g2_buf_1
Xdut VDDLX VDUT 0 vbp a Y YB tislew_lsup
.ends lsbench

* copy 1: flip times and static current
V1 vdd1 0 {vdd}
VL1 vddl1 0 {vddl}
Vin1 in1 0 PWL(0 0 10u 0 10.001u {vddl} 30u {vddl} 30.001u 0)
Vm1 vdd1 vdut1 0
X1 vdd1 vddl1 in1 y1 yb1 vdut1 lsbench
XC1a y1 0 cparasitic c=50f
XC1b yb1 0 cparasitic c=50f

* p0: VDDL absent, VDD ramps in 100 us
V2 vdd2 0 PWL(0 0 100u {vdd})
X2 vdd2 0 0 y2 yb2 vdd2 lsbench
XC2a y2 0 cparasitic c=50f
XC2b yb2 0 cparasitic c=50f
* unequal loads: light Y
X3 vdd2 0 0 y3 yb3 vdd2 lsbench
XC3a y3 0 cparasitic c=5f
XC3b yb3 0 cparasitic c=50f
* unequal loads: light YB
X4 vdd2 0 0 y4 yb4 vdd2 lsbench
XC4a y4 0 cparasitic c=50f
XC4b yb4 0 cparasitic c=5f
* fast ramp, 5 us
V5 vdd5 0 PWL(0 0 5u {vdd})
X5 vdd5 0 0 y5 yb5 vdd5 lsbench
XC5a y5 0 cparasitic c=50f
XC5b yb5 0 cparasitic c=50f

* late: VDDL starts 50 us after VDD is up (VDD 0-100 us, VDDL 150-250 us)
VL6 vddl6 0 PWL(0 0 150u 0 250u {vddl})
X6 vdd2 vddl6 0 y6 yb6 vdd2 lsbench
XC6a y6 0 cparasitic c=50f
XC6b yb6 0 cparasitic c=50f
X7 vdd2 vddl6 vddl6 y7 yb7 vdd2 lsbench
XC7a y7 0 cparasitic c=50f
XC7b yb7 0 cparasitic c=50f

* early: VDD starts 50 us after VDDL is up (VDDL 0-100 us, VDD 150-250 us)
VL8 vddl8 0 PWL(0 0 100u {vddl})
V8 vdd8 0 PWL(0 0 150u 0 250u {vdd})
X8 vdd8 vddl8 0 y8 yb8 vdd8 lsbench
XC8a y8 0 cparasitic c=50f
XC8b yb8 0 cparasitic c=50f
X9 vdd8 vddl8 vddl8 y9 yb9 vdd8 lsbench
XC9a y9 0 cparasitic c=50f
XC9b yb9 0 cparasitic c=50f

* bias late: VBP = VDD (limiters off) until 150 us, then VDD - 1.1 V
VBPL vbpl 0 PWL(0 0 100u {vdd} 150u {vdd} 151u {vdd-1.1})
X10 0 vdd2 0 vbpl 0 y10 yb10 tislew_lsup
XC10a y10 0 cparasitic c=5f
XC10b yb10 0 cparasitic c=50f

* copy R: pull-down against limited pull-up, at YB = VDD/2
VmR vdd1 vdutR 0
XR vdd1 vddl1 vddl1 yR ybR vdutR lsbench
VfY yR 0 0
VfYB ybR 0 {vdd/2}

* thresholds for the measures, from the corner's supplies
Bh1 hvdd 0 V={vdd/2}
Bh2 hvddl 0 V={vddl/2}

.save v(x1.a) v(y1) v(yb1) i(Vm1) v(y2) v(yb2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8) v(y9) v(y10)
+ v(hvdd) v(hvddl) i(VmR) i(VfY) i(VfYB)

.control
set num_threads=1
tran 2n 350u 0 50n
let vh = v(hvdd)[0]
let vlh = v(hvddl)[0]
meas tran tr when v(x1.a)=$&vlh rise=1
meas tran ty when v(y1)=$&vh rise=1
meas tran tf when v(x1.a)=$&vlh fall=1
meas tran tyf when v(y1)=$&vh fall=1
meas tran ihi avg i(Vm1) from=27u to=29u
meas tran ilo avg i(Vm1) from=47u to=49u
meas tran ypu find v(y2) at=100u
meas tran ypu3 find v(y3) at=100u
meas tran ypu4 find v(y4) at=100u
meas tran ypu5 find v(y5) at=100u
meas tran yl0e find v(y6) at=100u
meas tran yl1e find v(y7) at=100u
meas tran yl0 find v(y6) at=349u
meas tran yl1 find v(y7) at=349u
meas tran ye0 find v(y8) at=349u
meas tran ye1 find v(y9) at=349u
meas tran ypuend find v(y2) at=349u
meas tran ybl find v(y10) at=349u
meas tran tyb when v(yb1)=$&vh rise=1
meas tran tybf when v(yb1)=$&vh fall=1
meas tran ivr avg i(VmR) from=5u to=6u
meas tran ify avg i(VfY) from=5u to=6u
meas tran ifyb avg i(VfYB) from=5u to=6u
let ipu = ivr - ify
let ipd = ipu - ifyb
let ratio = ipd/ipu
let ipuu = ipu*1e6
let ipdu = ipd*1e6
let trise = (ty - tr)*1e9
let tfall = (tyf - tf)*1e9
let tybr = (tyb - tf)*1e9
let tybf2 = (tybf - tr)*1e9
let ihin = ihi*1e9
let ilon = ilo*1e9
let ist = max(abs(ihin), abs(ilon))
echo "tflip_rise_ns = $&trise"
echo "tflip_fall_ns = $&tfall"
echo "tflip_yb_rise_ns = $&tybr"
echo "tflip_yb_fall_ns = $&tybf2"
echo "istatic_hi_na = $&ihin"
echo "istatic_lo_na = $&ilon"
echo "istatic_na = $&ist"
echo "y_powerup = $&ypu"
echo "ipu_ua = $&ipuu"
echo "ipd_ua = $&ipdu"
echo "ratio_pd_pu = $&ratio"
echo "y_powerup_end = $&ypuend"
echo "y_powerup_ylight = $&ypu3"
echo "y_powerup_yblight = $&ypu4"
echo "y_powerup_fast = $&ypu5"
echo "y_powerup_biaslate = $&ybl"
echo "y_powerup_late = $&yl0e"
echo "y_powerup_late_a1 = $&yl1e"
echo "y_late_a0 = $&yl0"
echo "y_late_a1 = $&yl1"
echo "y_early_a0 = $&ye0"
echo "y_early_a1 = $&ye1"
.endc
.end
