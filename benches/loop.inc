* followers and the margin at each level: the deck sets the lists levels and labels first
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VIN  in0  0 {vdd/2}
* inputs from a resistor-string tap
XIN1 in0  in1 tislew_src
XIN2 in0  in2 tislew_src
XM1  vm0  vm1 tislew_src
XM2  vm0  vm2 tislew_src
VM   vm0  0 {vdd/2}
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
* keep the ac analysis's own operating point, so that each level is solved once
.options keepopinfo
.control
set num_threads=1
* skip the first newton attempt (the leading 0) and run the transient fallback in 50 ns steps to
* 40 us: with the default flags the extracted core's operating point at ss_cold fell back to a
* transient one at every level (a minute each), and one of those stopped on "timestep too small"
optran 0 1 1 50n 40u 0
set worst_line = 1e9
set worst_10p = 1e9
set failed = 0

* one loop gain a level
* an ac analysis whose operating point fails makes no plot, and the last level's would be read
* again; a level with no plot of its own, or whose outputs miss the input by 50 mV (a transient
* operating point can stop off the follower's level), gets no margin and voids the worst
let k = 1
while k <= $#levels
  set lv = $levels[$&k]
  set lb = $labels[$&k]
  alter vin dc = $lv
  set before = "$curplot"
  ac dec 40 100 1g
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "loop: no operating point at $lv V"
    set failed = 1
    let k = k + 1
    continue
  end
  setplot previous
  let dev = abs(v(out1)-$lv) + abs(v(out2)-$lv)
  if dev > 0.05
    echo "loop: outputs $&v(out1) V and $&v(out2) V off the input $lv V"
    set failed = 1
  end
  setplot next
  let t1 = -v(out1)/v(fb1)
  let t2 = -v(out2)/v(fb2)
  let m1 = db(t1)
  let m2 = db(t2)
  let p1 = 180/pi*cph(t1)
  let p2 = 180/pi*cph(t2)
  let ugb_line = -1
  let ugb_10p = -1
  let ph_line = 0
  let ph_10p = 0
  meas ac a0_line find m1 at=100
  meas ac ugb_line when m1=0
  meas ac ph_line find p1 at=ugb_line
  meas ac ugb_10p when m2=0
  meas ac ph_10p find p2 at=ugb_10p
  if ugb_line <= 0 | ugb_10p <= 0
    echo "loop: no unity-gain crossing at $lv V"
    set failed = 1
  end
  let pm_line = 180+ph_line
  let pm_10p = 180+ph_10p
  let ugb_line_mhz = ugb_line/1e6
  let ugb_10p_mhz = ugb_10p/1e6
  echo "a0_db_$lb = $&a0_line"
  echo "ugb_line_mhz_$lb = $&ugb_line_mhz"
  echo "ugb_10p_mhz_$lb = $&ugb_10p_mhz"
  echo "pm_line_deg_$lb = $&pm_line"
  echo "pm_10p_deg_$lb = $&pm_10p"
  if pm_line < $worst_line
    set worst_line = "$&pm_line"
    set worst_line_in = $lv
  end
  if pm_10p < $worst_10p
    set worst_10p = "$&pm_10p"
    set worst_10p_in = $lv
  end
  let k = k + 1
end

* the rows take the worst level
if $failed = 0
  echo "pm_line_in_v = $worst_line_in"
  echo "pm_10p_in_v = $worst_10p_in"
  echo "pm_line_deg = $worst_line"
  echo "pm_10p_deg = $worst_10p"
end
.endc
