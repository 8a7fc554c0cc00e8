* tislew_output: B4, class-AB output stage
.subckt tislew_output VDD VSS GP GN OUT VBP VBN

* ---- output pair ---------------------------------------------------------------------------------
* PMOS 80u/0.45u: 0.73 mA at the line's 80% point (2.7 V out, 3.0 V supply, ~0.3 V of VSD, so in
* triode) with GP pulled to ~0.5 V, at ss_cold; weak inversion at 10 uA, so gm ~ 0.3 mS.
XMOP OUT GP VDD VDD sg13_hv_pmos w=80u l=0.45u ng=8
* NMOS 24u/0.45u: 1.5 mA of sink at 3.0 V with GN near 2.4 V; the same 10 uA at rest.
XMON OUT GN VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4

* ---- floating class-AB control between GP and GN ----------------------------------------------
* Each carries about half of the right fold branch (~0.6 uA); the same density as its replica
* in the stacks below.
* Wide, at low density, because in a boosted step one of them carries the fold's surplus from
* GP to GN (tens of uA); at 1u the NMOS held GP up and the rising step stalled.
XABP GP VABP GN VDD sg13_hv_pmos w=9u l=2u
XABN GN VABN GP VSS sg13_hv_nmos w=3u l=2u

* ---- class-AB bias stacks, 0.4 uA each ---------------------------------------------------------
* NMOS stack: replica of the output NMOS at 1/25 (0.96u/0.45u) under a replica of XABN;
* VABN = VGS(MON replica) + VGS(XABN replica), so GN sits at the replica's VGS and MON carries
* 25 x 0.4 uA. 0.4 uA comes from VBP (0.8 unit).
XQN1 VABN VBP VDD  VDD sg13_hv_pmos w=4.8u  l=4u
XQN2 VABN VABN qn  VSS sg13_hv_nmos w=2u l=2u
XQN3 qn   qn   VSS VSS sg13_hv_nmos w=0.96u l=0.45u
* PMOS stack: replica of the output PMOS at 1/25 (3.2u/0.45u) over a replica of XABP;
* 0.4 uA from VBN (0.8 unit).
XQP1 VABP VBN VSS  VSS sg13_hv_nmos w=1.6u  l=4u
XQP2 VABP VABP qp  VDD sg13_hv_pmos w=6u    l=2u
XQP3 qp   qp   VDD VDD sg13_hv_pmos w=3.2u  l=0.45u

* ---- Miller compensation with nulling resistors -------------------------------------------------
* cap_cmim 1.5 fF/um^2: 31.6u x 31.6u = 1.5 pF. rppd ~260 ohm/sq: 1u x 8u = ~2.1 kOhm.
XCCP ccp GP  cap_cmim w=31.6u l=31.6u
XRZP OUT ccp VSS rppd w=1u l=8u
XCCN ccn GN  cap_cmim w=31.6u l=31.6u
XRZN OUT ccn VSS rppd w=1u l=8u
.ends tislew_output
