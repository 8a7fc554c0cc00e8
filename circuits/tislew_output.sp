* tislew_output: B4, class-AB output stage
.subckt tislew_output VDD VSS GP GN OUT VBP VBN HP HN

* output pair, 10 uA at rest
XMOP OUT GP VDD VDD sg13_hv_pmos w=80u l=0.45u ng=8   ; 0.73 mA in triode at 2.7 V out, ss_cold
XMON OUT GN VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4   ; 1.5 mA of sink at 3.0 V

* floating class-AB control
* in a boosted step one of these carries the fold's surplus from GP to GN (tens of uA), so they
* are wide and short: at 9u/2u XABP held GP at 2.84 V in a fall at VDD = 3.0 V and starved the
* right top fold stack.
XABP GP VABP GN VDD sg13_hv_pmos w=27u l=0.67u       ; 9x the W/L of 9u/2u on the same gate area
XABN GN VABN GP VSS sg13_hv_nmos w=9u l=0.67u

* class-AB bias stacks, 0.4 uA each
* the floating pair carries the right fold branch at rest (XMPR less half the nmos tail), so
* resize these replicas whenever the fold sources change, or the output pair leaves 10 uA.
XQN1 VABN VBP VDD  VDD sg13_hv_pmos w=4.8u  l=4u      ; 0.8 unit
XQN2 VABN VABN qn  VSS sg13_hv_nmos w=3.4u l=0.67u    ; replica of XABN, 1/2.65: at 0.67u its vds adds current
XQN3 qn   qn   VSS VSS sg13_hv_nmos w=0.96u l=0.45u   ; output nmos at 1/25
XQP1 VABP VBN VSS  VSS sg13_hv_nmos w=1.6u  l=4u      ; 0.8 unit
XQP2 VABP VABP qp  VDD sg13_hv_pmos w=10.2u l=0.67u   ; replica of XABP, 1/2.65
XQP3 qp   qp   VDD VDD sg13_hv_pmos w=3.2u  l=0.45u   ; output pmos at 1/25

* hand-over copies into the stacks
* below about 1.1 V the switch's copies raise the floating pair's current by 1.1 times the
* handed-over tail, which would cut the output pair's rest current by 40 %. a copy of the
* hand-over into each stack moves its gate with the floating pair's Vgs.
XQNH VABN HP   VDD  VDD sg13_hv_pmos w=1.4u l=1u      ; 1/14 of XSWPD, 0.13 uA at 0.3 V
XQPH VABP HN   VSS  VSS sg13_hv_nmos w=0.7u l=1u      ; 1/14 of XSFND, 0.21 uA at 0.3 V

* miller compensation with nulling resistors
XCCP ccp GP  cap_cmim w=31.6u l=31.6u                 ; 1.5 pF
XRZP OUT ccp VSS rppd w=1u l=16u                      ; ~4.2 kOhm, ~2/gm of the output pair: a lhp zero
XCCN ccn GN  cap_cmim w=31.6u l=31.6u
XRZN OUT ccn VSS rppd w=1u l=16u
.ends tislew_output
