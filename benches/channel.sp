tislew channel, start-up search then the gray-level pattern on the line
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sar_io.inc

* rst_n is released 3.3 us after both supplies are in range, 0.7 us before a clock edge
.param tramp=20u trel=23.3u te=5n rsrc=1k
.param tp0=155u tl=10u tei=10n
.param vm={vdd/2}
.param vl0={vm}  vl1=0.3  vl2=2.7  vl3=0.3  vl4=1.50  vl5=1.51  vl6=0.2  vl7={vdd-0.2}
.param vl8={vdd-0.3}  vl9={vdd-0.8}  vl10={vdd-0.3}  vl11={vdd-0.4}  vl12={vdd-0.3}
.param vl13=0.3  vl14=0.8  vl15=0.3  vl16=0.4  vl17=0.3
.param vl18={vm}  vl19={vm+0.5}  vl20={vm}  vl21={vm-0.5}  vl22={vm}

* supplies and mid-supply
VDD  vdd  0 PWL(0 0 {tramp} {vdd})
VDDL vddl 0 PWL(0 0 {tramp} {vddl})
VM   vm0  0 PWL(0 0 {tramp} {vm})
XM   vm0  vmid tislew_src

* gray-level pattern
VIN  in0  0 PWL(0 0 {tramp} {vl0}
+  {tp0+1*tl}  {vl0}  {tp0+1*tl+tei}  {vl1}
+  {tp0+2*tl}  {vl1}  {tp0+2*tl+tei}  {vl2}
+  {tp0+3*tl}  {vl2}  {tp0+3*tl+tei}  {vl3}
+  {tp0+4*tl}  {vl3}  {tp0+4*tl+tei}  {vl4}
+  {tp0+5*tl}  {vl4}  {tp0+5*tl+tei}  {vl5}
+  {tp0+6*tl}  {vl5}  {tp0+6*tl+tei}  {vl6}
+  {tp0+7*tl}  {vl6}  {tp0+7*tl+tei}  {vl7}
+  {tp0+8*tl}  {vl7}  {tp0+8*tl+tei}  {vl8}
+  {tp0+9*tl}  {vl8}  {tp0+9*tl+tei}  {vl9}
+  {tp0+10*tl} {vl9}  {tp0+10*tl+tei} {vl10}
+  {tp0+11*tl} {vl10} {tp0+11*tl+tei} {vl11}
+  {tp0+12*tl} {vl11} {tp0+12*tl+tei} {vl12}
+  {tp0+13*tl} {vl12} {tp0+13*tl+tei} {vl13}
+  {tp0+14*tl} {vl13} {tp0+14*tl+tei} {vl14}
+  {tp0+15*tl} {vl14} {tp0+15*tl+tei} {vl15}
+  {tp0+16*tl} {vl15} {tp0+16*tl+tei} {vl16}
+  {tp0+17*tl} {vl16} {tp0+17*tl+tei} {vl17}
+  {tp0+18*tl} {vl17} {tp0+18*tl+tei} {vl18}
+  {tp0+19*tl} {vl18} {tp0+19*tl+tei} {vl19}
+  {tp0+20*tl} {vl19} {tp0+20*tl+tei} {vl20}
+  {tp0+21*tl} {vl20} {tp0+21*tl+tei} {vl21}
+  {tp0+22*tl} {vl21} {tp0+22*tl+tei} {vl22})
XIN  in0  in tislew_src

* clock and reset at logic levels; the clock stops after the search, as the datasheet allows
VCK  ck_s 0 PULSE(0 {vddl} {tramp} {te} {te} {0.5u-te} 1u 133)
RCK  ck_s clk {rsrc}
VRS  rs_s 0 PWL(0 0 {trel} 0 {trel+te} {vddl})
RRS  rs_s rstn {rsrc}

XSAR vddl 0 clk rstn cmp t4 t3 t2 t1 t0 srch open done tislew_sar_io

* channel on the line, FB tied to OUT
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XLN out far tislew_line

.csparam hl={vddl/2}
.csparam trel={trel}
.csparam tp0={tp0}
.csparam tl={tl}
.csparam nstep=22
.csparam tstop={tp0+23*tl+0.1u}
.csparam lv0={vl0}   lv1={vl1}   lv2={vl2}   lv3={vl3}   lv4={vl4}   lv5={vl5}
.csparam lv6={vl6}   lv7={vl7}   lv8={vl8}   lv9={vl9}   lv10={vl10} lv11={vl11}
.csparam lv12={vl12} lv13={vl13} lv14={vl14} lv15={vl15} lv16={vl16} lv17={vl17}
.csparam lv18={vl18} lv19={vl19} lv20={vl20} lv21={vl21} lv22={vl22}

.save v(in) v(out) v(far) v(done) v(srch) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
shell ln -sf "$ROOT/build/sar/tislew_sar.vvp" tislew_sar.vvp
tran 50n $&tstop

* the search must end before the pattern starts, or this measure voids the run
meas tran t_done when v(done)=$&hl rise=1 from=$&trel to=$&tp0
let t_done_us = (t_done - trel)*1e6
meas tran a4 find v(t4) at=$&tp0
meas tran a3 find v(t3) at=$&tp0
meas tran a2 find v(t2) at=$&tp0
meas tran a1 find v(t1) at=$&tp0
meas tran a0 find v(t0) at=$&tp0
let c_k = 16*(a4 gt hl) + 8*(a3 gt hl) + 4*(a2 gt hl) + 2*(a1 gt hl) + (a0 gt hl)
echo "code = $&c_k"
echo "t_done_us = $&t_done_us"

* near-end slew, steps 2 (0.3 to 2.7 V) and 3 (back)
let ts2 = tp0 + 2*tl
let ts3 = tp0 + 3*tl
meas tran tr1 when v(out)=0.78 rise=1 td=$&ts2
meas tran tr2 when v(out)=2.22 rise=1 td=$&ts2
meas tran tf1 when v(out)=2.22 fall=1 td=$&ts3
meas tran tf2 when v(out)=0.78 fall=1 td=$&ts3
let slew_rise_vus = 1.44/(tr2 - tr1)*1e-6
let slew_fall_vus = 1.44/(tf2 - tf1)*1e-6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"

* each step: far-end error 5 us on, and the delay until OUT has moved 10% of the step
compose lv values $&lv0 $&lv1 $&lv2 $&lv3 $&lv4 $&lv5 $&lv6 $&lv7 $&lv8 $&lv9 $&lv10
+ $&lv11 $&lv12 $&lv13 $&lv14 $&lv15 $&lv16 $&lv17 $&lv18 $&lv19 $&lv20 $&lv21 $&lv22
let ef = v(far) - v(in)
let err_max_mv = 0
let delay_max_ns = 0
let j = 1
while j le nstep
  set jj = "$&j"
  let tsj = tp0 + j*tl
  let tmj = tsj + 5u
  meas tran ej find ef at=$&tmj
  let errj = abs(ej)*1e3
  echo "err_s{$jj}_mv = $&errj"
  if errj gt err_max_mv
    let err_max_mv = errj
  end
  let vth = lv[j-1] + 0.1*(lv[j] - lv[j-1])
  meas tran tdj when v(out)=$&vth cross=1 td=$&tsj
  let delj = (tdj - tsj)*1e9
  echo "delay_s{$jj}_ns = $&delj"
  if abs(lv[j] - lv[j-1]) ge 0.45
    if delj gt delay_max_ns
      let delay_max_ns = delj
    end
  end
  let j = j + 1
end
let tm2 = ts2 + 5u
let tm3 = ts3 + 5u
meas tran er find ef at=$&tm2
meas tran ef3 find ef at=$&tm3
let err_rise_mv = abs(er)*1e3
let err_fall_mv = abs(ef3)*1e3
echo "err_rise_mv = $&err_rise_mv"
echo "err_fall_mv = $&err_fall_mv"
echo "err_max_mv = $&err_max_mv"
echo "delay_max_ns = $&delay_max_ns"

* IN, OUT and FAR over the pattern, for scripts/plot_channel.py
set tplot = $curplot
let n_all = length(time)
let n_pre = floor(n_all - mean(time ge tp0)*n_all + 0.5)
let w_t = time[n_pre, n_all-1]
let w_in = v(in)[n_pre, n_all-1]
let w_out = v(out)[n_pre, n_all-1]
let w_far = v(far)[n_pre, n_all-1]
setplot new
let time_s = {$tplot}.w_t
let in_v = {$tplot}.w_in
let out_v = {$tplot}.w_out
let far_v = {$tplot}.w_far
setscale time_s
set wr_singlescale
set wr_vecnames
wrdata channel_wave.data in_v out_v far_v
setplot $tplot
.endc
.end
