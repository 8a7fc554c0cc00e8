* startup: bias settling after a 100 us supply ramp
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 PWL(0 0 100u {vdd})
VDDL vddl 0 PWL(0 0 100u {vddl})
VIN  in0  0 PWL(0 0 100u {vdd/2})
* inputs from a resistor-string tap
XIN  in0  in tislew_src
VM   vm0  0 PWL(0 0 100u {vdd/2})
XM   vm0  vmid tislew_src
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed code=16 srch=0 open=0
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XLN out far tislew_line
XCB cmpb cmp vddl 0 sg13g2_buf_1
* temperature probe
BTK tk 0 V=temper
.control
set num_threads=1
save v(vdd) v(x1.vbn) v(x1.vbp) v(tk) v(out)
tran 50n 160u
* window n UT ln(1.05), n = 1.2: 5% of a unit device's current in weak inversion
let tol = 1.2*8.617e-5*(v(tk)[0]+273.15)*ln(1.05)
meas tran vbnf avg v(x1.vbn) from=155u to=160u
let vsgp = v(vdd)-v(x1.vbp)
meas tran vspf avg vsgp from=155u to=160u
let en = abs(v(x1.vbn)-vbnf)/tol
let ep = abs(vsgp-vspf)/tol
meas tran tn when en=1 cross=last
meas tran tp when ep=1 cross=last
let ts = tn
if tp gt tn
  let ts = tp
end
let settle_us = (ts-100u)*1e6
if settle_us lt 0
  let settle_us = 0
end
* a bias that never started is settled too (at zero): call it alive only with both unit
* devices well above threshold (VGS 0.45 V is ~nA in a unit device at every corner)
let alive = 1
if vbnf lt 0.45
  let alive = 0
end
if vspf lt 0.45
  let alive = 0
end
if alive eq 0
  let settle_us = 1e9
  echo "note: the bias is dead at the end of the run; it never settled"
end
echo "vbn_v = $&vbnf"
echo "vsgp_v = $&vspf"
echo "bias_alive = $&alive"
echo "settle_us = $&settle_us"
.endc
.end
