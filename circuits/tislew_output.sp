* tislew_output: B4, class-AB output stage
.subckt tislew_output VDD VSS GP GN OUT VBP VBN

* output pair, 10 uA at rest
XMOP OUT GP VDD VDD sg13_hv_pmos w=80u l=0.45u ng=8   ; 0.73 mA in triode at 2.7 V out, ss_cold
XMON OUT GN VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4   ; 1.5 mA of sink at 3.0 V

* floating class-AB control
* in a boosted step one of these carries the fold's surplus from GP to GN (tens of uA), so they
* are wide at low density: at 1u the nmos held GP up and the rising step stalled.
XABP GP VABP GN VDD sg13_hv_pmos w=9u l=2u
XABN GN VABN GP VSS sg13_hv_nmos w=3u l=2u

* class-AB bias stacks, 0.4 uA each
* the floating pair carries the right fold branch at rest (XMPR less half the nmos tail), so
* resize these replicas whenever the fold sources change, or the output pair leaves 10 uA.
XQN1 VABN VBP VDD  VDD sg13_hv_pmos w=4.8u  l=4u      ; 0.8 unit
XQN2 VABN VABN qn  VSS sg13_hv_nmos w=0.87u l=2u      ; replica of XABN at 1.4 uA, 1/3.4 of its width
XQN3 qn   qn   VSS VSS sg13_hv_nmos w=0.96u l=0.45u   ; output nmos at 1/25
XQP1 VABP VBN VSS  VSS sg13_hv_nmos w=1.6u  l=4u      ; 0.8 unit
XQP2 VABP VABP qp  VDD sg13_hv_pmos w=2.6u  l=2u      ; replica of XABP at 1.4 uA, 1/3.4 of its width
XQP3 qp   qp   VDD VDD sg13_hv_pmos w=3.2u  l=0.45u   ; output pmos at 1/25

* miller compensation with nulling resistors
XCCP ccp GP  cap_cmim w=31.6u l=31.6u                 ; 1.5 pF
XRZP OUT ccp VSS rppd w=1u l=8u                       ; ~2.1 kOhm, ~1/gm of the output pair
XCCN ccn GN  cap_cmim w=31.6u l=31.6u
XRZN OUT ccn VSS rppd w=1u l=8u
.ends tislew_output
