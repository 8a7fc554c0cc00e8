* loop: loop gain by a probe in the feedback wire, over the input range
.control
let vd = @vdd[dc]
let lmid = vd/2
let ltop3 = vd-0.3
let ltop1 = vd-0.1
set levels = ( 0.1 0.3 0.6 1.0 "$&lmid" "$&ltop3" "$&ltop1" )
set labels = ( in_0v1 in_0v3 in_0v6 in_1v0 in_mid in_vdd_0v3 in_vdd_0v1 )
.endc
.include $ROOT/benches/loop.inc
.end
