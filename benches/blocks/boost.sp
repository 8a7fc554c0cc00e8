* boost lines against the input-output gap
.include $ROOT/circuits/tislew_boost.sp
VDD vdd 0 {vdd}
XB vdd 0 vbp vcp vcn vbn tislew_bias
.nodeset v(vbn)=0.7 v(vbp)={vdd-0.8} v(vcn)=1.0 v(vcp)={vdd-1.15}
VS  srch 0 0
VSB srchb 0 {vdd}
VI in 0 {vdd/2}
VO out 0 {vdd/2}
XBO vdd 0 in out bn bpr bpf vbp vbn srch srchb tislew_boost

* tail copies as in tislew_input, drains near where the pairs' sources sit
VSN sn 0 1.0
VSP sp 0 {vdd-1.0}
XTN  sn bn  0   0   sg13_hv_nmos w=5u l=1u
XTPR sp bpr vdd vdd sg13_hv_pmos w=10u l=1u
XTPF sp bpf vdd vdd sg13_hv_pmos w=10u l=1u

.csparam vdd={vdd}
.csparam vin_lo=0.3
.csparam vin_mid={vdd/2}
.csparam vin_hi={vdd-0.3}
.control
set num_threads=1
op
print v(vbn) v(vbp)
save @n.xbo.xbprd.nsg13_hv_pmos[ids] @n.xbo.xbpfd.nsg13_hv_pmos[ids]
save @n.xtn.nsg13_hv_nmos[ids] @n.xtpr.nsg13_hv_pmos[ids] @n.xtpf.nsg13_hv_pmos[ids]

* IN at 0.3 V, mid-supply and VDD - 0.3 V; OUT swept from rail to rail, 2 mV a step, so the
* gap IN - OUT spans what OUT can reach (a gap that needs OUT beyond a rail is not printed)
foreach case lo mid hi
  let vin = vin_$case
  let vsn = vin - 0.7
  if vsn lt 0.2
    let vsn = 0.2
  end
  let vsp = vin + 0.7
  if vsp gt vdd - 0.2
    let vsp = vdd - 0.2
  end
  alter VI dc = $&vin
  alter VSN dc = $&vsn
  alter VSP dc = $&vsp
  dc VO 0 $&vdd 2m
  let vin = vin_$case
  let ir = abs(@n.xbo.xbprd.nsg13_hv_pmos[ids])
  let ifl = abs(@n.xbo.xbpfd.nsg13_hv_pmos[ids])
  let tr = abs(@n.xtn.nsg13_hv_nmos[ids]) + abs(@n.xtpr.nsg13_hv_pmos[ids])
  let tf = abs(@n.xtn.nsg13_hv_nmos[ids]) + abs(@n.xtpf.nsg13_hv_pmos[ids])

  * rising line, gap > 0 (OUT below IN)
  if vecmax(ir) gt 0.1u
    meas dc vo_r when ir=0.1u cross=1
    let x = vin - vo_r
    echo rise_threshold_v_$case = $&x
  end
  if vin ge 0.6
    let vo06 = vin - 0.6
    meas dc i06 find ir at=$&vo06
    let x = i06*1e6
    echo rise_i06_ua_$case = $&x
  end
  if vin ge 1.2
    let vo12 = vin - 1.2
    meas dc i12 find ir at=$&vo12
    let x = i12*1e6
    echo rise_i12_ua_$case = $&x
    let x = vecmax(ir)*1e6
    echo rise_cap_ua_$case = $&x
  end
  let x = vecmax(-deriv(tr))*1e6
  echo rise_gb_us_$case = $&x

  * falling line, gap < 0 (OUT above IN)
  if vecmax(ifl) gt 0.1u
    meas dc vo_f when ifl=0.1u cross=1
    let x = vin - vo_f
    echo fall_threshold_v_$case = $&x
  end
  if vin le vdd - 0.6
    let vo06 = vin + 0.6
    meas dc i06 find ifl at=$&vo06
    let x = i06*1e6
    echo fall_i06_ua_$case = $&x
  end
  if vin le vdd - 1.2
    let vo12 = vin + 1.2
    meas dc i12 find ifl at=$&vo12
    let x = i12*1e6
    echo fall_i12_ua_$case = $&x
    let x = vecmax(ifl)*1e6
    echo fall_cap_ua_$case = $&x
  end
  let x = vecmax(deriv(tf))*1e6
  echo fall_gb_us_$case = $&x
end
.endc
.end
