* bias: start-up from supply ramps of 1 us, 100 us and 1 ms, with its real loads
* no mismatch: copies with m= stand only for gate load and current

.param tramp=100u
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup vdd 10
* ammeter for the bias's own supply current
Vib vdd vddb 0

Xdut vddb 0 vbp vcp vcn vbn tislew_bias

* estimated wire loads of the four lines across the channel
Xwbn vbn 0 cparasitic c=50f
Xwbp vbp 0 cparasitic c=50f
Xwcn vcn 0 cparasitic c=50f
Xwcp vcp 0 cparasitic c=50f

* measured cascoded unit NMOS: current from VDD through ammeter Vin
Xmun nx vbn 0 0 sg13_hv_nmos w=2u l=4u
Xmcn nd vcn nx 0 sg13_hv_nmos w=2u l=4u
Vin vdd nd 0
* measured cascoded unit PMOS: current to VSS through ammeter Vip
Xmup px vbp vdd vdd sg13_hv_pmos w=6u l=4u
Xmcp pd vcp px vdd sg13_hv_pmos w=6u l=4u
Vip pd 0 0

* the other loads: 9 cascoded and 10 plain unit NMOS, the same for PMOS
Xln1 lnx vbn 0 0 sg13_hv_nmos w=2u l=4u m=9
Xlc1 vdd vcn lnx 0 sg13_hv_nmos w=2u l=4u m=9
Xln2 vdd vbn 0 0 sg13_hv_nmos w=2u l=4u m=10
Xlp1 lpx vbp vdd vdd sg13_hv_pmos w=6u l=4u m=9
Xlc2 0 vcp lpx vdd sg13_hv_pmos w=6u l=4u m=9
Xlp2 0 vbp vdd vdd sg13_hv_pmos w=6u l=4u m=10

.save v(vdd) v(vbn) v(vbp) v(vcn) v(vcp) v(nx) v(px) v(xdut.s) i(Vin) i(Vip) i(Vib)

.control
set num_threads=1
let nfail = 0

* 100 us ramp, to 200 us
tran 20n 200u
let iun = i(Vin)*1e9
let iup = i(Vip)*1e9
let ibias = i(Vib)*1e6
let vcpm = v(vdd) - v(px)
meas tran iu_na find iun at=200u
meas tran iup_na find iup at=200u
meas tran ib_ua find ibias at=200u
meas tran vbn find v(vbn) at=200u
meas tran vbp find v(vbp) at=200u
meas tran vcn find v(vcn) at=200u
meas tran vcp find v(vcp) at=200u
meas tran vcn_margin find v(nx) at=200u
meas tran vcp_margin find vcpm at=200u
let vsmv = v(xdut.s)*1e3
meas tran vsu_mv find vsmv at=200u
* settling: last time either current leaves the 5% band around its final value
let tn1 = -1
let tp1 = -1
if (iu_na gt 100) and (iup_na gt 100)
  let en = abs(iun/iu_na - 1)
  let ep = abs(iup/iup_na - 1)
  meas tran tn1 when en=0.05 cross=last
  meas tran tp1 when ep=0.05 cross=last
else
  echo "FAIL: bias did not start with the 100 us ramp (unit currents under 100 nA, or not measured)"
  let nfail = nfail + 1
end
if (tn1 gt 0) and (tp1 gt 0)
  let tl = tn1
  if tp1 gt tn1
    let tl = tp1
  end
  let settle_us = tl*1e6 - 100
  if settle_us lt 0
    let settle_us = 0
  end
  print settle_us
else
  echo "FAIL: settle_us not measured with the 100 us ramp"
  let nfail = nfail + 1
end

* 1 us ramp, to 50 us
alterparam tramp=1u
reset
tran 5n 50u
let iun = i(Vin)*1e9
let iup = i(Vip)*1e9
meas tran iuf find iun at=50u
meas tran iupf find iup at=50u
let tn2 = -1
let tp2 = -1
if (iuf gt 100) and (iupf gt 100)
  let en = abs(iun/iuf - 1)
  let ep = abs(iup/iupf - 1)
  meas tran tn2 when en=0.05 cross=last
  meas tran tp2 when ep=0.05 cross=last
else
  echo "FAIL: bias did not start with the 1 us ramp (unit currents under 100 nA, or not measured)"
  let nfail = nfail + 1
end
if (tn2 gt 0) and (tp2 gt 0)
  let tl = tn2
  if tp2 gt tn2
    let tl = tp2
  end
  let settle_fast_us = tl*1e6 - 1
  if settle_fast_us lt 0
    let settle_fast_us = 0
  end
  print settle_fast_us
else
  echo "FAIL: settle_fast_us not measured with the 1 us ramp"
  let nfail = nfail + 1
end

* 1 ms ramp, to 1.1 ms
alterparam tramp=1m
reset
tran 100n 1.1m
let iun = i(Vin)*1e9
let iup = i(Vip)*1e9
meas tran ius find iun at=1.1m
meas tran iups find iup at=1.1m
let tn3 = -1
let tp3 = -1
if (ius gt 100) and (iups gt 100)
  let en = abs(iun/ius - 1)
  let ep = abs(iup/iups - 1)
  meas tran tn3 when en=0.05 cross=last
  meas tran tp3 when ep=0.05 cross=last
else
  echo "FAIL: bias did not start with the 1 ms ramp (unit currents under 100 nA, or not measured)"
  let nfail = nfail + 1
end
if (tn3 gt 0) and (tp3 gt 0)
  let tl = tn3
  if tp3 gt tn3
    let tl = tp3
  end
  let settle_slow_us = tl*1e6 - 1000
  if settle_slow_us lt 0
    let settle_slow_us = 0
  end
  print settle_slow_us
else
  echo "FAIL: settle_slow_us not measured with the 1 ms ramp"
  let nfail = nfail + 1
end

if nfail gt 0
  echo "FAIL: $&nfail failed check(s) in the bias bench"
  quit 1
end
.endc
.end
