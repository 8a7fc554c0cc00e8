* quiescent: supply current of the idle channel
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vddl})
VIN  in0  0 PWL(0 0 10u {vdd/2})
* inputs from a resistor-string tap
XIN  in0  in tislew_src
VM   vm0  0 PWL(0 0 10u {vdd/2})
XM   vm0  vmid tislew_src
XL vddl 0 t4 t3 t2 t1 t0 srch open tislew_logic_fixed code=16 srch=0 open=0
X1 vdd 0 vddl in out out vmid t4 t3 t2 t1 t0 srch open cmp tislew
XLN out far tislew_line
* cmp into the logic's buffer
XCB cmpb cmp vddl 0 sg13g2_buf_1
* read from a transient, not an operating point: an operating point can leave the
* shifters' latches undecided
.control
set num_threads=1
save i(vdd) v(out) v(in)
tran 20n 60u
meas tran iavg avg i(vdd) from=50u to=60u
let iq_ua = -iavg*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
