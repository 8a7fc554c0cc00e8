* trim: follower offset at mid-supply after the start-up search
* The search logic runs in d_cosim (harness tislew_sar_io) with the bench's code stepper
* (tislew_sar_step, make sar-step): after DONE it holds the code found k, then k-1, k+1 and the
* balance code 16, 8 us each, in normal mode; at code 16 IN then moves to 0.3 V and to VDD - 0.3 V
* for 8 us each, where one input pair works alone. Each figure is OUT - IN averaged over the last
* 2 us of its window; offset_untrimmed_mv is the window at code 16 and mid-supply, the channel as
* it would run untrimmed, and offset_lo_mv, offset_hi_mv the single-pair offsets (design review
* R18); rounds = 1 when k gives the smallest magnitude of k-1, k, k+1.
* RSTN is released 3.3 us after the later supply ramp ends (the interface's reset rule), and the
* clock starts at the end of that ramp. A failed measure voids the run: DONE must rise, and the
* codes read back must be as planned.
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sar_io.inc

* dl: start of the VDDL ramp less the start of the VDD ramp (0: together; -50u: VDDL 50 us
* before VDD; 50u: VDDL 50 us after). RSTN is released 3.3 us after the later ramp ends.
.param dl=0
.param tramp=100u tv={max(0,-dl)} tl={max(0,dl)} trel={max(tv,tl)+tramp+3.3u} te=5n rsrc=1k
+ hold=8u tdone=126.7u trail={trel+tdone+4*hold} tstop={trel+tdone+6*hold+0.3u}

* supplies and mid-supply, ramping from 0
VDD  vdd  0 PWL(0 0 {max(tv,1p)} 0 {tv+tramp} {vdd})
VDDL vddl 0 PWL(0 0 {max(tl,1p)} 0 {tl+tramp} {vddl})
VM   vm0  0 PWL(0 0 {max(tv,1p)} 0 {tv+tramp} {vdd/2})
VIN  vi0  0 PWL(0 0 {max(tv,1p)} 0 {tv+tramp} {vdd/2} {trail} {vdd/2} {trail+10n} 0.3
+ {trail+hold} 0.3 {trail+hold+10n} {vdd-0.3})
* IN and VMID come from a resistor-string DAC's tap (tislew_src: 10 kOhm, ~1 pF)
XIN  vi0  in   tislew_src
XM   vm0  vmid tislew_src

* clock and reset at VDDL levels through a real source impedance
VCK  ck_s 0 PULSE(0 {vddl} {max(tv,tl)+tramp} {te} {te} {0.5u-te} 1u)
RCK  ck_s clk {rsrc}
VRS  rs_s 0 PWL(0 0 {trel} 0 {trel+te} {vddl})
RRS  rs_s rstn {rsrc}

* the search logic with the bench's code stepper
XSAR vddl 0 clk rstn cmp t4 t3 t2 t1 t0 srch open done tislew_sar_io
+ vvp="$ROOT/build/sar/tislew_sar_step.vvp"

* the channel, OUT tied to FB, on the data line
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XLN out far tislew_line

.csparam hl = {vddl/2}
.csparam trel = {trel}
.csparam hold = {hold}
.csparam tstop = {tstop}
.csparam tdone = {tdone}

.save v(in) v(out) v(done) v(srch) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
tran 50n $&tstop
* DONE after the release of RSTN (fails, and voids the run, if the search never finishes)
meas tran t_done when v(done)=$&hl rise=1 td=$&trel
let t_done_us = (t_done - trel)*1e6
* each window: average of OUT - IN over its last 2 us, ending 0.1 us before the next code
* (the codes change on the clock edge that DONE rose on, plus whole windows); code read 1 us
* before the window's end (1.1 us before the next code)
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
* the fixture must have stepped as planned, in normal mode, and DONE must have risen when IN's
* steps assume; if not, no figure is printed and a measure outside the run fails, which voids it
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
