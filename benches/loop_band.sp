* loop_band: loop gain through the current switch's hand-over, in 25 mV steps
.control
set levels = ( 0.9 0.925 0.95 0.975 1.0 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2 1.225 1.25 1.275 1.3 )
set labels = ( in_0v900 in_0v925 in_0v950 in_0v975 in_1v000 in_1v025 in_1v050 in_1v075 in_1v100 in_1v125 in_1v150 in_1v175 in_1v200 in_1v225 in_1v250 in_1v275 in_1v300 )
.endc
.include $ROOT/benches/loop.inc
.end
