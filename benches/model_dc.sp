tislew model fit, offset and LSB at the balance code, quiescent current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tislew.sp
.include $ROOT/benches/fixture.inc

.param tramp=20u
VDDL vddl 0 PWL(0 0 {tramp} {vddl})
VIN  in0  0 PWL(0 0 {tramp} {vdd/2})

* one supply a channel, so that the balanced one's current is read alone
VD15 vd15 0 PWL(0 0 {tramp} {vdd})
VD16 vd16 0 PWL(0 0 {tramp} {vdd})
VD17 vd17 0 PWL(0 0 {tramp} {vdd})

XI15 in0 i15 tislew_src
XI16 in0 i16 tislew_src
XI17 in0 i17 tislew_src
XM15 in0 m15 tislew_src
XM16 in0 m16 tislew_src
XM17 in0 m17 tislew_src
XL15 vddl 0 a4 a3 a2 a1 a0 s15 p15 tislew_logic_fixed code=15
XL16 vddl 0 b4 b3 b2 b1 b0 s16 p16 tislew_logic_fixed code=16
XL17 vddl 0 c4 c3 c2 c1 c0 s17 p17 tislew_logic_fixed code=17
X15 vd15 0 vddl i15 o15 o15 m15 a4 a3 a2 a1 a0 s15 p15 k15 tislew
X16 vd16 0 vddl i16 o16 o16 m16 b4 b3 b2 b1 b0 s16 p16 k16 tislew
X17 vd17 0 vddl i17 o17 o17 m17 c4 c3 c2 c1 c0 s17 p17 k17 tislew
XN15 o15 f15 tislew_line
XN16 o16 f16 tislew_line
XN17 o17 f17 tislew_line
XK15 kb15 k15 vddl 0 sg13g2_buf_1
XK16 kb16 k16 vddl 0 sg13g2_buf_1
XK17 kb17 k17 vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(o15) v(o16) v(o17) v(in0) i(vd16)
tran 50n 60u
meas tran off15 avg v(o15) from=50u to=60u
meas tran off16 avg v(o16) from=50u to=60u
meas tran off17 avg v(o17) from=50u to=60u
meas tran iavg avg i(vd16) from=50u to=60u
meas tran vin avg v(in0) from=50u to=60u
let offset_mv = (off16 - vin)*1e3
let lsb_mv = (off17 - off15)/2*1e3
let iq_ua = -iavg*1e6
echo "offset_mv = $&offset_mv"
echo "lsb_mv = $&lsb_mv"
echo "iq_ua = $&iq_ua"
.endc
.end
