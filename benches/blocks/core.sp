* core follower steps, Miller current against the boosted tails
.include $ROOT/benches/fixture.inc
.param tl=6u t0=3u tei=10n
.param vmid={vdd/2} va=0.3 vb=2.7 vc=0.8 vd={vdd-0.3} ve={vdd-0.8}
VDD vdd 0 {vdd}

* normal mode, code 16, at VDD levels
VS  srch 0 0
VSB srchb 0 {vdd}
VO  open 0 0
VOB openb 0 {vdd}
VT4 t4 0 {vdd}
VT4B t4b 0 0
VT3 t3 0 0
VT3B t3b 0 {vdd}
VT2 t2 0 0
VT2B t2b 0 {vdd}
VT1 t1 0 0
VT1B t1b 0 {vdd}
VT0 t0 0 0
VT0B t0b 0 {vdd}

* steps: full swing, 0.5 V from VSS, 0.5 V from VDD
VM vm0 0 {vmid}
VIN in0 0 PWL(0 {vmid} {t0} {vmid} {t0+tei} {va}
+ {t0+tl} {va} {t0+tl+tei} {vb} {t0+2*tl} {vb} {t0+2*tl+tei} {va}
+ {t0+3*tl} {va} {t0+3*tl+tei} {vc} {t0+4*tl} {vc} {t0+4*tl+tei} {va}
+ {t0+5*tl} {va} {t0+5*tl+tei} {vd} {t0+6*tl} {vd} {t0+6*tl+tei} {ve}
+ {t0+7*tl} {ve} {t0+7*tl+tei} {vd})

* on the line, each channel on its own bias
XS_line in0 in_line tislew_src
XM_line vm0 vm_line tislew_src
XB_line vdd 0 vbp_line vcp_line vcn_line vbn_line tislew_bias
X_line vdd 0 in_line out_line out_line vm_line vbp_line vcp_line vcn_line vbn_line srch srchb open openb
+ t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b tislew_core
XLN out_line far_line tislew_line

* into 10 pF
XS_10p in0 in_10p tislew_src
XM_10p vm0 vm_10p tislew_src
XB_10p vdd 0 vbp_10p vcp_10p vcn_10p vbn_10p tislew_bias
X_10p vdd 0 in_10p out_10p out_10p vm_10p vbp_10p vcp_10p vcn_10p vbn_10p srch srchb open openb
+ t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b tislew_core
C10 out_10p 0 10p

.nodeset v(vbn_line)=0.7 v(vbp_line)={vdd-0.8} v(vcn_line)=1.0 v(vcp_line)={vdd-1.15}
.nodeset v(vbn_10p)=0.7 v(vbp_10p)={vdd-0.8} v(vcn_10p)=1.0 v(vcp_10p)={vdd-1.15}

* step times and levels, for the control block
.csparam tstop={t0+8*tl}
.csparam ts_full_rise={t0+tl} vo_full_rise={va} vn_full_rise={vb}
.csparam ts_full_fall={t0+2*tl} vo_full_fall={vb} vn_full_fall={va}
.csparam ts_low_rise={t0+3*tl} vo_low_rise={va} vn_low_rise={vc}
.csparam ts_low_fall={t0+4*tl} vo_low_fall={vc} vn_low_fall={va}
.csparam ts_top_fall={t0+6*tl} vo_top_fall={vd} vn_top_fall={ve}
.csparam ts_top_rise={t0+7*tl} vo_top_rise={ve} vn_top_rise={vd}

.control
set num_threads=1
op
print v(out_line) v(out_10p) v(vbn_line) v(vbn_10p)
save v(in0) v(out_line) v(out_10p) v(x_line.gp) v(x_line.gn) v(x_10p.gp) v(x_10p.gn)
save @n.x_line.xin.xmcpl.nsg13_hv_pmos[ids] @n.x_line.xin.xmcpr.nsg13_hv_pmos[ids]
save @n.x_line.xin.xmcnl.nsg13_hv_nmos[ids] @n.x_line.xin.xmcnr.nsg13_hv_nmos[ids]
save @n.x_line.xin.xmtn.nsg13_hv_nmos[ids] @n.x_line.xin.xmtp.nsg13_hv_pmos[ids]
save @n.x_line.xbo.xbprd.nsg13_hv_pmos[ids] @n.x_line.xbo.xbpfd.nsg13_hv_pmos[ids]
save @n.x_10p.xin.xmcpl.nsg13_hv_pmos[ids] @n.x_10p.xin.xmcpr.nsg13_hv_pmos[ids]
save @n.x_10p.xin.xmcnl.nsg13_hv_nmos[ids] @n.x_10p.xin.xmcnr.nsg13_hv_nmos[ids]
save @n.x_10p.xin.xmtn.nsg13_hv_nmos[ids] @n.x_10p.xin.xmtp.nsg13_hv_pmos[ids]
save @n.x_10p.xbo.xbprd.nsg13_hv_pmos[ids] @n.x_10p.xbo.xbpfd.nsg13_hv_pmos[ids]
save @c.x_line.xou.xccp.c1[i] @c.x_line.xou.xccn.c1[i] @c.x_10p.xou.xccp.c1[i] @c.x_10p.xou.xccn.c1[i]
tran 2n $&tstop 0 5n

* Miller current, read in the two capacitors of tislew_output, and as Cc d(OUT - GP)/dt +
* Cc d(OUT - GN)/dt with their drawn 1.5 pF, which misses the kit's +/-10% at the cap corners;
* against the static tails plus twice the line current (both lines' diodes, one idle a step)
let miller_line = abs(@c.x_line.xou.xccp.c1[i] + @c.x_line.xou.xccn.c1[i])
let nominal_line = 1.5e-12*abs(deriv(v(out_line)-v(x_line.gp)) + deriv(v(out_line)-v(x_line.gn)))
let drive_line = abs(@n.x_line.xin.xmtn.nsg13_hv_nmos[ids]) + abs(@n.x_line.xin.xmtp.nsg13_hv_pmos[ids])
let drive_line = drive_line + 2*abs(@n.x_line.xbo.xbprd.nsg13_hv_pmos[ids]) + 2*abs(@n.x_line.xbo.xbpfd.nsg13_hv_pmos[ids])
let cpl_line = abs(@n.x_line.xin.xmcpl.nsg13_hv_pmos[ids])
let cpr_line = abs(@n.x_line.xin.xmcpr.nsg13_hv_pmos[ids])
let cnl_line = abs(@n.x_line.xin.xmcnl.nsg13_hv_nmos[ids])
let cnr_line = abs(@n.x_line.xin.xmcnr.nsg13_hv_nmos[ids])
let miller_10p = abs(@c.x_10p.xou.xccp.c1[i] + @c.x_10p.xou.xccn.c1[i])
let nominal_10p = 1.5e-12*abs(deriv(v(out_10p)-v(x_10p.gp)) + deriv(v(out_10p)-v(x_10p.gn)))
let drive_10p = abs(@n.x_10p.xin.xmtn.nsg13_hv_nmos[ids]) + abs(@n.x_10p.xin.xmtp.nsg13_hv_pmos[ids])
let drive_10p = drive_10p + 2*abs(@n.x_10p.xbo.xbprd.nsg13_hv_pmos[ids]) + 2*abs(@n.x_10p.xbo.xbpfd.nsg13_hv_pmos[ids])
let cpl_10p = abs(@n.x_10p.xin.xmcpl.nsg13_hv_pmos[ids])
let cpr_10p = abs(@n.x_10p.xin.xmcpr.nsg13_hv_pmos[ids])
let cnl_10p = abs(@n.x_10p.xin.xmcnl.nsg13_hv_nmos[ids])
let cnr_10p = abs(@n.x_10p.xin.xmcnr.nsg13_hv_nmos[ids])

* waveforms for inspection
set wr_singlescale
set wr_vecnames
wrdata core_wave.data v(in0) v(out_line) v(out_10p) v(x_line.gp) v(x_line.gn) miller_line drive_line
+ cpl_line cpr_line cnl_line cnr_line cpl_10p cpr_10p cnl_10p cnr_10p

* each step: slew between 20% and 80% of the step, the two currents averaged over it, their
* ratio; each cascode's least current from the step to 2 us after it
foreach load _line _10p
  foreach step full_rise full_fall low_rise low_fall top_fall top_rise
    let ts = ts_$step
    let te = ts + 2e-6
    let v20 = vo_$step + 0.2*(vn_$step - vo_$step)
    let v80 = vo_$step + 0.8*(vn_$step - vo_$step)
    meas tran t20 when v(out$load)=$&v20 cross=1 from=$&ts
    meas tran t80 when v(out$load)=$&v80 cross=1 from=$&ts
    meas tran im avg miller$load from=$&t20 to=$&t80
    meas tran id avg drive$load from=$&t20 to=$&t80
    meas tran inom avg nominal$load from=$&t20 to=$&t80
    meas tran cpl min cpl$load from=$&ts to=$&te
    meas tran cpr min cpr$load from=$&ts to=$&te
    meas tran cnl min cnl$load from=$&ts to=$&te
    meas tran cnr min cnr$load from=$&ts to=$&te
    let x = 0.6*abs(vn_$step - vo_$step)/(t80 - t20)/1e6
    echo slew_vus_$step$load = $&x
    let x = im*1e6
    echo miller_ua_$step$load = $&x
    let x = id*1e6
    echo drive_ua_$step$load = $&x
    let x = im/id
    echo p2_$step$load = $&x
    let x = inom/id
    echo p2_nominal_$step$load = $&x
    let x = cpl*1e6
    echo cascode_pl_min_ua_$step$load = $&x
    let x = cpr*1e6
    echo cascode_pr_min_ua_$step$load = $&x
    let x = cnl*1e6
    echo cascode_nl_min_ua_$step$load = $&x
    let x = cnr*1e6
    echo cascode_nr_min_ua_$step$load = $&x
  end
end
.endc
.end
