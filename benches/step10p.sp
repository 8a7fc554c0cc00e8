tislew large step into 10 pF
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc

.param ta=40u tb=60u tstop=80u tei=10n
.param vlo=0.3 vhi={vdd-0.3}

* supplies, mid-supply and the input
VDD  vdd  0 PWL(0 0 20u {vdd})
VDDL vddl 0 PWL(0 0 20u {vddl})
VM   vm0  0 PWL(0 0 20u {vdd/2})
XM   vm0  vmid tislew_src
VIN  in0  0 PWL(0 0 20u {vlo} {ta} {vlo} {ta+tei} {vhi} {tb} {vhi} {tb+tei} {vlo})
XIN  in0  in tislew_src
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed srch=0 open=0

* 10 pF with 1 MOhm
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XCB cmpb cmp vddl 0 sg13g2_buf_1
C10 out 0 10p
RL  out 0 1meg

.csparam ta={ta}
.csparam tb={tb}
.csparam tstop={tstop}

.save v(in) v(out)

.control
set num_threads=1
tran 5n $&tstop

* settled levels, 0.5 us before the next edge
let sa = tb - 0.5u
let sb = tstop - 0.5u
meas tran fhi find v(out) at=$&sa
meas tran flo find v(out) at=$&sb
meas tran ohi max v(out) from=$&ta to=$&tb
meas tran olo min v(out) from=$&tb to=$&tstop
let overshoot_rise_mv = (ohi - fhi)*1e3
let overshoot_fall_mv = (flo - olo)*1e3

* swings: each entry of OUT into the band beyond 1 mV from its settled level, on either side
let n1 = length(time) - 1
let t1 = time[1,n1]
let k = 0
let swings = 0
while k lt 2
  let fin = fhi
  let wa = ta
  let wb = tb
  if k eq 1
    let fin = flo
    let wa = tb
    let wb = tstop
  end
  let e = v(out) - fin
  let above = e gt 1m
  let below = e lt -1m
  let w = (t1 ge wa)*(t1 lt wb)
  let ent = (((above[1,n1] - above[0,n1-1]) gt 0) + ((below[1,n1] - below[0,n1-1]) gt 0))*w
  let c = mean(ent)*n1
  if c gt swings
    let swings = c
  end
  let k = k + 1
end

echo "overshoot_rise_mv = $&overshoot_rise_mv"
echo "overshoot_fall_mv = $&overshoot_fall_mv"
echo "swings = $&swings"
.endc
.end
