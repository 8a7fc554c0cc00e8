* sar: five searches of the logic in d_cosim against a stimulus comparator
* d_cosim can't be restarted by reset: the five targets run in windows of one transient

.include $ROOT/benches/sar_io.inc

.param tg0=0 tg1=31 tg2=16 tg3=15 tg4=5
.param tck=1u tw=135u trl=2.3u te=5n rsrc=1k

VL   VDDL 0 {vddl}

* 1 MHz clock, 5 ns edges, through a real source impedance
VCK  ck_s  0 PULSE(0 {vddl} 0 {te} {te} {tck/2-te} {tck})
RCK  ck_s  CLK {rsrc}

* reset: low for trl at the start of each window (released off the clock edges)
VRS  rs_s  0 PWL(0 0 {trl} 0 {trl+te} {vddl}
+   {1*tw} {vddl} {1*tw+te} 0 {1*tw+trl} 0 {1*tw+trl+te} {vddl}
+   {2*tw} {vddl} {2*tw+te} 0 {2*tw+trl} 0 {2*tw+trl+te} {vddl}
+   {3*tw} {vddl} {3*tw+te} 0 {3*tw+trl} 0 {3*tw+trl+te} {vddl}
+   {4*tw} {vddl} {4*tw+te} 0 {4*tw+trl} 0 {4*tw+trl+te} {vddl})
RRS  rs_s  RSTN {rsrc}

* the target code of each window (a bench number, in volts = code), changed while RSTN is low
VTG  tg 0 PWL(0 {tg0}
+   {1*tw+1u} {tg0} {1*tw+1u+te} {tg1}
+   {2*tw+1u} {tg1} {2*tw+1u+te} {tg2}
+   {3*tw+1u} {tg2} {3*tw+1u+te} {tg3}
+   {4*tw+1u} {tg3} {4*tw+1u+te} {tg4})

* CMP stimulus: the code read from the analog T levels (smooth, so CMP's edges follow the
* buffers' edges) against target + 1/2, through a real source impedance
BCMP cmp_s 0 V = {vddl} * 0.5 * (1 + tanh(20 * ((16 * v(T4) + 8 * v(T3) + 4 * v(T2)
+   + 2 * v(T1) + v(T0)) / {vddl} - v(tg) - 0.5)))
RCMP cmp_s CMP {rsrc}

XSAR VDDL 0 CLK RSTN CMP T4 T3 T2 T1 T0 SRCH OPEN DONE tislew_sar_io

.csparam hl = {vddl/2}
.csparam tw = {tw}
.csparam trl = {trl}
.csparam te = {te}

.save v(CLK) v(RSTN) v(CMP) v(T4) v(T3) v(T2) v(T1) v(T0) v(SRCH) v(OPEN) v(DONE) v(tg)

.control
set num_threads=1
tran 100n 675u
let nfail = 0
let k = 0
while k lt 5
  let t0w = k * tw
  * reset state, 1.5 us into the window while RSTN is low: code 16, SRCH=1, OPEN=0, DONE=0
  let ta = t0w + 1.5u
  meas tran r4 find v(T4) at=$&ta
  meas tran r3 find v(T3) at=$&ta
  meas tran r2 find v(T2) at=$&ta
  meas tran r1 find v(T1) at=$&ta
  meas tran r0 find v(T0) at=$&ta
  meas tran rs find v(SRCH) at=$&ta
  meas tran ro find v(OPEN) at=$&ta
  meas tran rd find v(DONE) at=$&ta
  let rcode = 16*(r4 gt hl) + 8*(r3 gt hl) + 4*(r2 gt hl) + 2*(r1 gt hl) + (r0 gt hl)
  let reset_ok = (rcode eq 16) and (rs gt hl) and (ro lt hl) and (rd lt hl)
  * end state, 1 us before the window ends
  let tb = t0w + tw - 1u
  meas tran tgt find v(tg) at=$&tb
  meas tran e4 find v(T4) at=$&tb
  meas tran e3 find v(T3) at=$&tb
  meas tran e2 find v(T2) at=$&tb
  meas tran e1 find v(T1) at=$&tb
  meas tran e0 find v(T0) at=$&tb
  meas tran es find v(SRCH) at=$&tb
  meas tran ed find v(DONE) at=$&tb
  * (control vectors get names of no node: a vector named like a node hides it from meas)
  let c_target = floor(tgt + 0.5)
  let c_code = 16*(e4 gt hl) + 8*(e3 gt hl) + 4*(e2 gt hl) + 2*(e1 gt hl) + (e0 gt hl)
  let c_done = (ed gt hl) and (es lt hl)
  * timing: DONE after the release of RSTN, width of the window's first open phase
  let trel = t0w + trl
  meas tran t_done when v(DONE)=$&hl rise=1 td=$&trel
  meas tran t_op1 when v(OPEN)=$&hl rise=1 td=$&trel
  meas tran t_op2 when v(OPEN)=$&hl fall=1 td=$&trel
  let t_done_us = (t_done - trel) * 1e6
  let open_us = (t_op2 - t_op1) * 1e6
  let c_ok = (c_code eq c_target) and c_done and reset_ok
  if c_ok eq 0
    let nfail = nfail + 1
  end
  echo "target = $&c_target"
  echo "code = $&c_code"
  echo "done = $&c_done"
  echo "reset_ok = $&reset_ok"
  echo "t_done_us = $&t_done_us"
  echo "open_us = $&open_us"
  echo "ok = $&c_ok"
  let k = k + 1
end
echo "failures = $&nfail"
.endc
.end
