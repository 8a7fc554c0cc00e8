tislew ramps of the input, into the line or into 10 pF
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc

* tr: ramp time; line = 1 for the five-section line, 0 for 10 pF
.param tr=1u line=1 online={line}
.param ta=40u tb={ta+tr+10u} tstop={tb+tr+10u}
.param vlo=0.3 vhi=2.7

* supplies, mid-supply and the input
VDD  vdd  0 PWL(0 0 20u {vdd})
VDDL vddl 0 PWL(0 0 20u {vddl})
VM   vm0  0 PWL(0 0 20u {vdd/2})
XM   vm0  vmid tislew_src
VIN  in0  0 PWL(0 0 20u {vlo} {ta} {vlo} {ta+tr} {vhi} {tb} {vhi} {tb+tr} {vlo})
XIN  in0  in tislew_src
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed srch=0 open=0

X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XCB cmpb cmp vddl 0 sg13g2_buf_1
.if (online == 1)
XLN out far tislew_line
.else
C10 out 0 10p
RF  out far 1
.endif

.csparam ta={ta}
.csparam tb={tb}
.csparam tr={tr}
.csparam tstop={tstop}
.csparam vlo={vlo}
.csparam vhi={vhi}

.save v(in) v(out) v(far) v(x1.xc.bn)

.control
set num_threads=1
tran 10n $&tstop

* far-end error 5 us after each ramp ends
let ef = v(far) - v(in)
let tmu = ta + tr + 5u
let tmd = tb + tr + 5u
meas tran eu find ef at=$&tmu
meas tran ed find ef at=$&tmd
let err_mv = abs(eu)*1e3
if abs(ed)*1e3 gt err_mv
  let err_mv = abs(ed)*1e3
end

* ripple of OUT about its least-squares line, while OUT crosses 25% to 75% of the swing
let v25 = vlo + 0.25*(vhi - vlo)
let v75 = vlo + 0.75*(vhi - vlo)
meas tran tu1 when v(out)=$&v25 rise=1 td=$&ta
meas tran tu2 when v(out)=$&v75 rise=1 td=$&ta
meas tran td1 when v(out)=$&v75 fall=1 td=$&tb
meas tran td2 when v(out)=$&v25 fall=1 td=$&tb
let n = length(time)
let tm = (time[0,n-2] + time[1,n-1])/2
let om = (v(out)[0,n-2] + v(out)[1,n-1])/2
let dt = time[1,n-1] - time[0,n-2]
let ripple_mv = 0
let k = 0
while k lt 2
  let wa = tu1
  let wb = tu2
  if k eq 1
    let wa = td1
    let wb = td2
  end
  let w = (tm ge wa)*(tm le wb)*dt
  let sw = mean(w)
  let tbar = mean(w*tm)/sw
  let obar = mean(w*om)/sw
  let slope = mean(w*(tm-tbar)*(om-obar))/mean(w*(tm-tbar)*(tm-tbar))
  let res = (om - obar - slope*(tm - tbar))*(w gt 0)
  let rpp = (vecmax(res) - vecmin(res))*1e3
  if rpp gt ripple_mv
    let ripple_mv = rpp
  end
  let k = k + 1
end

* boost turn-ons in each ramp: rises through the 25% and the 75% level of the boost line
* (the lesser count, so a line that hovers at one level is not counted twice)
let vb = v(x1.xc.bn)
meas tran vbi find v(x1.xc.bn) at=$&ta
let vbp = vecmax(vb)
let blo = vbi + 0.25*(vbp - vbi)
let bhi = vbi + 0.75*(vbp - vbi)
let n1 = length(time) - 1
let up_lo = ((vb[1,n1] gt blo) - (vb[0,n1-1] gt blo)) gt 0
let up_hi = ((vb[1,n1] gt bhi) - (vb[0,n1-1] gt bhi)) gt 0
let t1 = time[1,n1]
let boost_count = 0
let boost_swing_v = vbp - vbi
if boost_swing_v gt 0.05
  let k = 0
  while k lt 2
    let wa = ta
    let wb = tb
    if k eq 1
      let wa = tb
      let wb = tstop
    end
    let w = (t1 ge wa)*(t1 lt wb)
    let c_lo = mean(up_lo*w)*n1
    let c_hi = mean(up_hi*w)*n1
    let c = c_lo
    if c_hi lt c
      let c = c_hi
    end
    if c gt boost_count
      let boost_count = c
    end
    let k = k + 1
  end
end

echo "err_mv = $&err_mv"
echo "ripple_mv = $&ripple_mv"
echo "boost_count = $&boost_count"
echo "boost_swing_v = $&boost_swing_v"
.endc
.end
