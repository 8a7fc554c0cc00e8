* trimdac: follower offset at codes 0, 15, 16 and 31
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc
VDD  vdd  0 PWL(0 0 20u {vdd})
VDDL vddl 0 PWL(0 0 20u {vddl})
VIN  in0  0 PWL(0 0 20u {vdd/2})
* inputs from a resistor-string tap
XI0  in0  i0  tislew_src
XI15 in0  i15 tislew_src
XI16 in0  i16 tislew_src
XI31 in0  i31 tislew_src
XM0  in0  m0  tislew_src
XM15 in0  m15 tislew_src
XM16 in0  m16 tislew_src
XM31 in0  m31 tislew_src
* ranges from the balance code 16, lsb from 15 to 16
XL0  vddl 0 a4 a3 a2 a1 a0 srch open tislew_logic_fixed code=0
XL15 vddl 0 b4 b3 b2 b1 b0 srch open tislew_logic_fixed code=15
XL16 vddl 0 c4 c3 c2 c1 c0 srch open tislew_logic_fixed code=16
XL31 vddl 0 d4 d3 d2 d1 d0 srch open tislew_logic_fixed code=31
X0  vdd 0 vddl i0  o0  o0  m0  a4 a3 a2 a1 a0 srch open k0  tislew
X15 vdd 0 vddl i15 o15 o15 m15 b4 b3 b2 b1 b0 srch open k15 tislew
X16 vdd 0 vddl i16 o16 o16 m16 c4 c3 c2 c1 c0 srch open k16 tislew
X31 vdd 0 vddl i31 o31 o31 m31 d4 d3 d2 d1 d0 srch open k31 tislew
XN0  o0  f0  tislew_line
XN15 o15 f15 tislew_line
XN16 o16 f16 tislew_line
XN31 o31 f31 tislew_line
XK0  kb0  k0  vddl 0 sg13g2_buf_1
XK15 kb15 k15 vddl 0 sg13g2_buf_1
XK16 kb16 k16 vddl 0 sg13g2_buf_1
XK31 kb31 k31 vddl 0 sg13g2_buf_1
.control
set num_threads=1
save v(o0) v(o15) v(o16) v(o31) v(in0)
tran 50n 60u
let e0 = v(o0)-v(in0)
let e15 = v(o15)-v(in0)
let e16 = v(o16)-v(in0)
let e31 = v(o31)-v(in0)
meas tran off0 avg e0 from=50u to=60u
meas tran off15 avg e15 from=50u to=60u
meas tran off16 avg e16 from=50u to=60u
meas tran off31 avg e31 from=50u to=60u
let range_up_mv = (off31-off16)*1e3
let range_down_mv = (off16-off0)*1e3
let lsb_mv = (off16-off15)*1e3
let offset_balance_mv = off16*1e3
echo "range_up_mv = $&range_up_mv"
echo "range_down_mv = $&range_down_mv"
echo "lsb_mv = $&lsb_mv"
echo "offset_balance_mv = $&offset_balance_mv"
.endc
.end
