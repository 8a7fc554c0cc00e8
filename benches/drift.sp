* drift: the trim held across temperature
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VIN  in0  0 {vdd/2}
* inputs from a resistor-string tap
XIN  in0  in tislew_src
XM   in0  vmid tislew_src
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed code=16 srch=1 open=0
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XLN out far tislew_line
XCB cb cmp vddl 0 sg13g2_buf_1
.nodeset v(X1.vbn)=0.7 v(X1.vbp)={vdd-0.8} v(X1.vcn)=1.0 v(X1.vcp)={vdd-1.15}
.control
set num_threads=1
* reset re-reads the deck's own temperature line: set the temperature after each reset
* search at -20 C by operating points: set the bit, keep it if OUT < VMID
let code = 0
let bitw = 16
while bitw ge 1
  let trial = code + bitw
  alterparam tislew_logic_fixed code = $&trial
  reset
  option temp=-20
  op
  let os = v(out)-v(vmid)
  if os lt 0
    let code = trial
  end
  let bitw = floor(bitw/2)
end
alterparam tislew_logic_fixed code = $&code
alterparam tislew_logic_fixed srch = 0
reset
option temp=-20
op
echo "vbn_cold_v = $&v(x1.vbn)"
let cold_mv = (v(out)-v(in))*1e3
* a later analysis opens a new plot: carry the cold figure in a variable
set coldv = "$&cold_mv"
option temp=85
op
echo "vbn_hot_v = $&v(x1.vbn)"
let hot_mv = (v(out)-v(in))*1e3
let cold_mv = $coldv
let offset_cold_mv = abs(cold_mv)
let offset_hot_mv = abs(hot_mv)
echo "code = $&code"
echo "offset_cold_signed_mv = $&cold_mv"
echo "offset_hot_signed_mv = $&hot_mv"
echo "offset_cold_mv = $&offset_cold_mv"
echo "offset_hot_mv = $&offset_hot_mv"
let drift_mv = hot_mv - cold_mv
echo "drift_mv = $&drift_mv"
if code ne 16
  let drift_per_code_mv = drift_mv/(code - 16)
  echo "drift_per_code_mv = $&drift_per_code_mv"
end
.endc
.end
