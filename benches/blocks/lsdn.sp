* lsdn: trip points, decision time and static trip of the down shifter

.subckt dnbench VDDX VDDLX INP INN EN ENB Y VDUT
Ibn VDDX vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
Xdut VDUT VDDLX 0 vbn INP INN EN ENB Y tislew_lsdn
Xbuf cmp Y VDDLX 0 sg13g2_buf_1
.ends dnbench

V1 vdd1 0 {vdd}
VL1 vddl1 0 {vddl}
Vinn inn 0 {vdd/2}
Ven en 0 PWL(0 0 5u 0 5.02u {vdd} 95u {vdd} 95.02u 0)
Venb enb 0 PWL(0 {vdd} 5u {vdd} 5.02u 0 95u 0 95.02u {vdd})

* copy 1: triangle
Vinp inp 0 PWL(0 {vdd/2-0.05} 10u {vdd/2-0.05} 50u {vdd/2+0.05} 90u {vdd/2-0.05})
Vm1 vdd1 vdut1 0
X1 vdd1 vddl1 inp inn en enb y1 vdut1 dnbench

* copy 2: +/-20 mV steps
Vinp2 inp2 0 PWL(0 {vdd/2-0.02} 20u {vdd/2-0.02} 20.01u {vdd/2+0.02} 40u {vdd/2+0.02} 40.01u {vdd/2-0.02}
+ 60u {vdd/2-0.02} 60.1u {vdd-0.1} 80u {vdd-0.1} 80.1u 0.1)
X2 vdd1 vddl1 inp2 inn en enb y2 vdd1 dnbench

* copy 3: DC sweeps, EN held at 1
Ven3 en3 0 {vdd}
Venb3 enb3 0 0
Vinp3 inp3 0 {vdd/2}
X3 vdd1 vddl1 inp3 inn en3 enb3 y3 vdd1 dnbench

* measuring aids (not in the signal path): INP - INN, and the 50% levels
Bd dif 0 V={v(inp)-v(inn)}
Bh hvddl 0 V={vddl/2}

.save v(y1) v(y2) v(y3) v(inp3) v(inn) v(dif) i(Vm1) v(hvddl) v(inp2) v(x1.xdut.o1) v(x1.xdut.o2)

.control
set num_threads=1
tran 5n 120u 0 20n
let vlh = v(hvddl)[0]
meas tran tup find v(dif) when v(y1)=$&vlh rise=1
meas tran tdn find v(dif) when v(y1)=$&vlh fall=1
meas tran ionp avg i(Vm1) from=60u to=62u
meas tran ionn avg i(Vm1) from=80u to=82u
meas tran ioff avg i(Vm1) from=110u to=120u
meas tran yoff find v(y1) at=119u
meas tran yhi find v(y2) at=79u
meas tran ylo find v(y2) at=94u
meas tran tu when v(y2)=$&vlh rise=1
meas tran td when v(y2)=$&vlh fall=1
let tripup = tup*1e3
let tripdn = tdn*1e3
let hyst = tripup - tripdn
let offs = (tripup + tripdn)/2
let ionu = ionp*1e6
let ionnu = ionn*1e6
let ioffn = ioff*1e9
let tdu = (tu - 20u)*1e9
let tdd = (td - 40u)*1e9
echo "trip_up_mv = $&tripup"
echo "trip_dn_mv = $&tripdn"
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offs"
echo "ion_inp_hi_ua = $&ionu"
echo "ion_inp_lo_ua = $&ionnu"
echo "ioff_na = $&ioffn"
echo "y_off = $&yoff"
echo "y_inp_vddm01 = $&yhi"
echo "y_inp_01 = $&ylo"
echo "tdec_up_ns = $&tdu"
echo "tdec_dn_ns = $&tdd"
* static trip points: plain variables carry the levels across plots
let lo = v(inn)[0] - 0.01
let hi = v(inn)[0] + 0.01
let vm = v(inn)[0]
set svm = $&vm
set slo = $&lo
set shi = $&hi
set svlh = $&vlh
dc Vinp3 $slo $shi 10u
meas dc tdcu find v(inp3) when v(y3)=$svlh rise=1
let tripdcu = (tdcu - $svm)*1e3
echo "trip_dc_up_mv = $&tripdcu"
dc Vinp3 $shi $slo -10u
meas dc tdcd find v(inp3) when v(y3)=$svlh fall=1
let tripdcd = (tdcd - $svm)*1e3
echo "trip_dc_dn_mv = $&tripdcd"
.endc
.end
