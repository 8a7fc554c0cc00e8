* trim: offset after the start-up search, its neighbours, untrimmed and single-pair
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sar_io.inc

* dl: VDDL ramp's start less VDD's; rstn 3.3 us after the later ramp
.param dl=0
.param tramp=20u tv={max(0,-dl)} tl={max(0,dl)} trel={max(tv,tl)+tramp+3.3u} te=5n rsrc=1k
+ hold=8u tdone=126.7u trail={trel+tdone+4*hold} tstop={trel+tdone+6*hold+0.3u}

* supplies and mid-supply, ramping from 0
VDD  vdd  0 PWL(0 0 {max(tv,1p)} 0 {tv+tramp} {vdd})
VDDL vddl 0 PWL(0 0 {max(tl,1p)} 0 {tl+tramp} {vddl})
VM   vm0  0 PWL(0 0 {max(tv,1p)} 0 {tv+tramp} {vdd/2})
VIN  vi0  0 PWL(0 0 {max(tv,1p)} 0 {tv+tramp} {vdd/2} {trail} {vdd/2} {trail+10n} 0.3
+ {trail+hold} 0.3 {trail+hold+10n} {vdd-0.3})
* inputs from a resistor-string tap; IN to 0.3 V and VDD - 0.3 V at code 16
XIN  vi0  in   tislew_src
XM   vm0  vmid tislew_src

* clock and reset at VDDL levels through a real source impedance
VCK  ck_s 0 PULSE(0 {vddl} {max(tv,tl)+tramp} {te} {te} {0.5u-te} 1u)
RCK  ck_s clk {rsrc}
VRS  rs_s 0 PWL(0 0 {trel} 0 {trel+te} {vddl})
RRS  rs_s rstn {rsrc}

* search logic, then the stepper's codes k, k-1, k+1, 16
XSAR vddl 0 clk rstn cmp t4 t3 t2 t1 t0 srch open done tislew_sar_io
+ vvp="tislew_sar_step.vvp"

* the channel, OUT tied to FB, on the data line
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XLN out far tislew_line

.csparam hl = {vddl/2}
.csparam trel = {trel}
.csparam hold = {hold}
.csparam tstop = {tstop}
.csparam tdone = {tdone}

.save v(in) v(out) v(done) v(srch) v(t4) v(t3) v(t2) v(t1) v(t0)

* keep the project's reltol of 1e-4: at 1e-3 the integrator stepped 30 ns onto the landing of
* an idle detector's follower source on its rail and stopped on "timestep too small"
.control
set num_threads=1
shell ln -sf "$ROOT/build/sar/tislew_sar_step.vvp" tislew_sar_step.vvp
tran 50n $&tstop
* DONE after the release of RSTN (fails, and voids the run, if the search never finishes)
meas tran t_done when v(done)=$&hl rise=1 td=$&trel
let t_done_us = (t_done - trel)*1e6
* windows: OUT - IN over the last 2 us of each, code read 1 us before its end
let w0a = t_done + hold - 2.1u
let w0b = t_done + hold - 0.1u
let w1a = t_done + 2*hold - 2.1u
let w1b = t_done + 2*hold - 0.1u
let w2a = t_done + 3*hold - 2.1u
let w2b = t_done + 3*hold - 0.1u
let w3a = t_done + 4*hold - 2.1u
let w3b = t_done + 4*hold - 0.1u
let w4a = t_done + 5*hold - 2.1u
let w4b = t_done + 5*hold - 0.1u
let w5a = t_done + 6*hold - 2.1u
let w5b = t_done + 6*hold - 0.1u
let vo = v(out)-v(in)
meas tran o4 avg vo from=$&w4a to=$&w4b
meas tran o5 avg vo from=$&w5a to=$&w5b
meas tran o0 avg vo from=$&w0a to=$&w0b
meas tran o1 avg vo from=$&w1a to=$&w1b
meas tran o2 avg vo from=$&w2a to=$&w2b
meas tran o3 avg vo from=$&w3a to=$&w3b
let c0t = w0b - 1u
let c1t = w1b - 1u
let c2t = w2b - 1u
let c3t = w3b - 1u
meas tran a4 find v(t4) at=$&c0t
meas tran a3 find v(t3) at=$&c0t
meas tran a2 find v(t2) at=$&c0t
meas tran a1 find v(t1) at=$&c0t
meas tran a0 find v(t0) at=$&c0t
meas tran b4 find v(t4) at=$&c1t
meas tran b3 find v(t3) at=$&c1t
meas tran b2 find v(t2) at=$&c1t
meas tran b1 find v(t1) at=$&c1t
meas tran b0 find v(t0) at=$&c1t
meas tran d4 find v(t4) at=$&c2t
meas tran d3 find v(t3) at=$&c2t
meas tran d2 find v(t2) at=$&c2t
meas tran d1 find v(t1) at=$&c2t
meas tran d0 find v(t0) at=$&c2t
meas tran g4 find v(t4) at=$&c3t
meas tran g3 find v(t3) at=$&c3t
meas tran g2 find v(t2) at=$&c3t
meas tran g1 find v(t1) at=$&c3t
meas tran g0 find v(t0) at=$&c3t
meas tran s0 find v(srch) at=$&c0t
meas tran s3 find v(srch) at=$&c3t
* (control vectors get names of no node)
let c_k   = 16*(a4 gt hl) + 8*(a3 gt hl) + 4*(a2 gt hl) + 2*(a1 gt hl) + (a0 gt hl)
let c_km1 = 16*(b4 gt hl) + 8*(b3 gt hl) + 4*(b2 gt hl) + 2*(b1 gt hl) + (b0 gt hl)
let c_kp1 = 16*(d4 gt hl) + 8*(d3 gt hl) + 4*(d2 gt hl) + 2*(d1 gt hl) + (d0 gt hl)
let c_bal = 16*(g4 gt hl) + 8*(g3 gt hl) + 4*(g2 gt hl) + 2*(g1 gt hl) + (g0 gt hl)
let e_km1 = c_k - 1
if c_k eq 0
  let e_km1 = 0
end
let e_kp1 = c_k + 1
if c_k eq 31
  let e_kp1 = 31
end
let offset_signed_mv = o0*1e3
let offset_km1_mv = o1*1e3
let offset_kp1_mv = o2*1e3
let offset_mv = abs(offset_signed_mv)
let offset_untrimmed_signed_mv = o3*1e3
let offset_untrimmed_mv = abs(offset_untrimmed_signed_mv)
let offset_lo_signed_mv = o4*1e3
let offset_hi_signed_mv = o5*1e3
let offset_lo_mv = abs(offset_lo_signed_mv)
let offset_hi_mv = abs(offset_hi_signed_mv)
let rounds = (offset_mv le abs(offset_km1_mv)) and (offset_mv le abs(offset_kp1_mv))
* a stepper off its plan voids the run by a measure outside it
let c_ok = (c_km1 eq e_km1) and (c_kp1 eq e_kp1) and (c_bal eq 16) and (s0 lt hl) and (s3 lt hl)
let c_ok = c_ok and (abs(t_done - trel - tdone) lt 0.2u)
if c_ok eq 0
  echo "trim: codes read back $&c_k $&c_km1 $&c_kp1 $&c_bal (SRCH $&s0 $&s3 V): not as planned"
  meas tran void_codes find v(out) at=-1u
  let c_ok = void_codes
else
  echo "code = $&c_k"
  echo "code_km1 = $&c_km1"
  echo "code_kp1 = $&c_kp1"
  echo "t_done_us = $&t_done_us"
  echo "offset_mv = $&offset_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
  echo "offset_km1_mv = $&offset_km1_mv"
  echo "offset_kp1_mv = $&offset_kp1_mv"
  echo "rounds = $&rounds"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_untrimmed_signed_mv = $&offset_untrimmed_signed_mv"
  echo "offset_lo_mv = $&offset_lo_mv"
  echo "offset_hi_mv = $&offset_hi_mv"
  echo "offset_lo_signed_mv = $&offset_lo_signed_mv"
  echo "offset_hi_signed_mv = $&offset_hi_signed_mv"
end
.endc
.end
