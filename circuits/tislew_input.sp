* tislew_input: B2, input pairs, folded-cascode summing stage and trim DAC
* M1 and M3 (gate INN) drain to the diode side, M2 and M4 (gate INP) to the output side, so OUT
* follows INP; DAC current into FBL raises OUT, into FBR lowers it.
.subckt tislew_input VDD VSS IN FB VMID BN BPR BPF GP GN VBP VCP VCN VBN SRCH SRCHB OPEN OPENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B

* ---- OPEN acts only with SRCH, decoded here on the 3.3 V side (design review R8) ------------
* NAND2 + inverter, static CMOS: no current at rest. Minimum-size hv devices: they drive only
* the four TG gates (~20 fF).
XDN1 OSB OPEN  dn1   VSS sg13_hv_nmos w=0.5u l=0.45u
XDN2 dn1 SRCH  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XDP1 OSB OPEN  VDD   VDD sg13_hv_pmos w=0.5u l=0.4u
XDP2 OSB SRCH  VDD   VDD sg13_hv_pmos w=0.5u l=0.4u
XDN3 OS  OSB   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XDP3 OS  OSB   VDD   VDD sg13_hv_pmos w=1u   l=0.4u

* ---- transmission gates (no DC current; they only see gates) --------------------------------
* 2u/0.45u NMOS with 4u/0.4u PMOS: a few kOhm at mid-supply in series with ~0.1 pF of pair gate
* is a pole far above 100 MHz. INP = IN in normal mode, VMID in search; INN = FB unless
* OPEN AND SRCH, then VMID.
XTA1 IN   SRCHB INP  VSS sg13_hv_nmos w=2u l=0.45u
XTA2 IN   SRCH  INP  VDD sg13_hv_pmos w=4u l=0.4u
XTB1 VMID SRCH  INP  VSS sg13_hv_nmos w=2u l=0.45u
XTB2 VMID SRCHB INP  VDD sg13_hv_pmos w=4u l=0.4u
XTC1 FB   OSB   INN  VSS sg13_hv_nmos w=2u l=0.45u
XTC2 FB   OS    INN  VDD sg13_hv_pmos w=4u l=0.4u
XTD1 VMID OS    INN  VSS sg13_hv_nmos w=2u l=0.45u
XTD2 VMID OSB   INN  VDD sg13_hv_pmos w=4u l=0.4u

* ---- NMOS input pair, tail 1.5 uA (3 units) ---------------------------------------------------
* 20u/2u each: 0.75 uA is deep weak inversion (gm/Id near its peak) and 40 um^2 keeps Vth
* mismatch near a millivolt. Separate instances: each has its own mismatch draw.
XM1 FTL INN SN VSS sg13_hv_nmos w=20u l=2u ng=2
XM2 FTR INP SN VSS sg13_hv_nmos w=20u l=2u ng=2
XMTN SN VBN VSS VSS sg13_hv_nmos w=6u l=4u
* boost into the NMOS tail: 1:1 with the boost line's diode in tislew_boost
XMTNB SN BN VSS VSS sg13_hv_nmos w=5u l=1u

* ---- PMOS input pair, tail 1.5 uA (3 units) ---------------------------------------------------
* 80u/2u each: four times the NMOS width, so that with both tails (3 uA) at low input the
* PMOS pair stays in weak inversion (40u gave 30% less gm at 0.3 V than at mid-supply).
* Both in one NWell tied to their source SP: no body effect, so gm and matching hold near VDD.
XM3 FBL INN SP SP sg13_hv_pmos w=80u l=2u ng=8
XM4 FBR INP SP SP sg13_hv_pmos w=80u l=2u ng=8
XMTP SP VBP VDD VDD sg13_hv_pmos w=18u l=4u
XMTPR SP BPR VDD VDD sg13_hv_pmos w=10u l=1u
XMTPF SP BPF VDD VDD sg13_hv_pmos w=10u l=1u

* ---- current switch: the pair that runs out of headroom hands its tail to the other (R4) ----
* Low input: SN falls below VCN - VGS, XSWN conducts and its current, mirrored 1:1 by XSWPD/XSWPM,
* joins the PMOS tail. High input: XSWP does the same for the PMOS tail. Sized for the boosted
* tail (up to ~20 uA) at moderate inversion; off by > 0.4 V of VGS at mid-supply.
XSWN  swd  VCN  SN  VSS sg13_hv_nmos w=10u l=1u
XSWPD swd  swd  VDD VDD sg13_hv_pmos w=20u l=1u
XSWPM SP   swd  VDD VDD sg13_hv_pmos w=20u l=1u
XSWP  swu  VCP  SP  VDD sg13_hv_pmos w=20u l=1u
XSWND swu  swu  VSS VSS sg13_hv_nmos w=10u l=1u
XSWNM SN   swu  VSS VSS sg13_hv_nmos w=10u l=1u
* the handed-over tail also reaches the fold sources of the pair that takes it, 1.2:1 like the
* boost copies: near VDD the NMOS pair carries both tails and both boosts, and top sources
* sized for one tail's boost let its fold node collapse and the output latch at VDD (R11)
XSWNF sfp  swu  VSS VSS sg13_hv_nmos w=10u l=1u
XSFPD sfp  sfp  VDD VDD sg13_hv_pmos w=20u l=1u
XSFPL FTL  sfp  VDD VDD sg13_hv_pmos w=24u l=1u
XSFPR FTR  sfp  VDD VDD sg13_hv_pmos w=24u l=1u
XSWPF sfn  swd  VDD VDD sg13_hv_pmos w=20u l=1u
XSFND sfn  sfn  VSS VSS sg13_hv_nmos w=10u l=1u
XSFNL FBL  sfn  VSS VSS sg13_hv_nmos w=12u l=1u
XSFNR FBR  sfn  VSS VSS sg13_hv_nmos w=12u l=1u

* ---- folded-cascode summing stage --------------------------------------------------------------
* Top sources 2.0 uA each (4 units): at least the whole NMOS tail (1.5 uA) plus 0.5 uA left for
* the cascode when one pair carries both tails. Boost copies 1.2:1 against the tails' 1:1
* (R1: each fold source carries at least the tail's boost, equal on both halves). At 1:1 the
* right PMOS cascode cut off during the boosted step: the fold copy sits at ~0.3 V of VSD
* and the tail copy at ~2 V of VDS, so channel-length modulation left the fold short. More
* than 1.2 costs slew: the surplus flows into GP against the tails' pull (1.5:1 lost 35%).
XMPL  FTL VBP VDD VDD sg13_hv_pmos w=24u l=4u
XMPR  FTR VBP VDD VDD sg13_hv_pmos w=24u l=4u
XMPLR FTL BPR VDD VDD sg13_hv_pmos w=12u l=1u  ; 1.2:1 with the rising line's diode
XMPRR FTR BPR VDD VDD sg13_hv_pmos w=12u l=1u
XMPLF FTL BPF VDD VDD sg13_hv_pmos w=24u l=1u ng=2  ; 2.4:1 with the falling line's
XMPRF FTR BPF VDD VDD sg13_hv_pmos w=24u l=1u ng=2
* PMOS cascodes: wide so that a boosted ~40 uA still leaves the top sources saturated.
XMCPL YL  VCP FTL VDD sg13_hv_pmos w=40u l=1u ng=4
XMCPR GP  VCP FTR VDD sg13_hv_pmos w=40u l=1u ng=4
* left branch: the two cascode drains meet at YL, the diode side of the bottom mirror; on the
* right the floating class-AB control (tislew_output) joins GP and GN instead.
XMCNL YL  VCN FBL VSS sg13_hv_nmos w=20u l=1u ng=2
XMCNR GN  VCN FBR VSS sg13_hv_nmos w=20u l=1u ng=2
* bottom mirror, gate at YL through the cascode: carries ~2 uA; 8u/4u keeps the contract's
* density. Boost sinks 1.2:1, as at the top.
XMNL  FBL YL  VSS VSS sg13_hv_nmos w=8u l=4u
XMNR  FBR YL  VSS VSS sg13_hv_nmos w=8u l=4u
XMNLB FBL BN  VSS VSS sg13_hv_nmos w=6u l=1u  ; 1.2:1 with BN's diode
XMNRB FBR BN  VSS VSS sg13_hv_nmos w=6u l=1u

* trim DAC
* Code k steers k units to A (FBL) and 31-k to B (FBR); one fixed unit on B balances the DAC at
* code 16, so an ideal channel trims to zero (design review P3): 15 LSB up, 16 LSB down.
* Units, master and search element are one size, one instance each, drawn as one array.

* unit reference
* Gm is biased PTAT, so a PTAT unit gives a PTAT step; the master mixes a PTAT part with one that
* falls with temperature (a long NMOS on two stacked diodes), so that the step tracks the
* offset's own temperature drift (R15, P4). The mix is set on the drift bench.
XDMS dref VBN VSS VSS sg13_hv_nmos w=0.43u l=4u      ; ptat part, small: it loads VBN
XDS0 dst  VBP VDD VDD sg13_hv_pmos w=0.3u l=4u      ; ~25 nA into the stack
XDS1 dst  dst ds1 VSS sg13_hv_nmos w=1u l=4u        ; stacked diodes
XDS2 ds1  ds1 VSS VSS sg13_hv_nmos w=1u l=4u
XDC1 dref dst dc1  VSS sg13_hv_nmos w=0.3u l=20u   ; falling part, six in series
XDC2 dc1  dst dc2  VSS sg13_hv_nmos w=0.3u l=20u
XDC3 dc2  dst dc3  VSS sg13_hv_nmos w=0.3u l=20u
XDC4 dc3  dst dc4  VSS sg13_hv_nmos w=0.3u l=20u
XDC5 dc4  dst dc5  VSS sg13_hv_nmos w=0.3u l=20u
XDC6 dc5  dst VSS  VSS sg13_hv_nmos w=0.3u l=20u
* master diode: nine units
XDMD0 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD1 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD2 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD3 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD4 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD5 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD6 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD7 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD8 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 0: 1 unit
XU0_0 d0 dref VDD VDD sg13_hv_pmos w=0.3u l=20u  ; Vsg ~0.9 V at 17 nA, low gm/Id: little current mismatch
* bit 1: 2 units
XU1_0 d1 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU1_1 d1 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 2: 4 units
XU2_0 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU2_1 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU2_2 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU2_3 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 3: 8 units
XU3_0 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_1 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_2 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_3 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_4 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_5 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_6 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_7 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 4: 16 units
XU4_0  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_1  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_2  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_3  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_4  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_5  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_6  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_7  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_8  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_9  d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_10 d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_11 d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_12 d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_13 d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_14 d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU4_15 d4 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* steering, bit 1 to A and bit 0 to B (NMOS: the fold nodes sit near 0.3 V)
XSA0 FBL T0  d0 VSS sg13_hv_nmos w=1u l=0.45u
XSB0 FBR T0B d0 VSS sg13_hv_nmos w=1u l=0.45u
XSA1 FBL T1  d1 VSS sg13_hv_nmos w=1u l=0.45u
XSB1 FBR T1B d1 VSS sg13_hv_nmos w=1u l=0.45u
XSA2 FBL T2  d2 VSS sg13_hv_nmos w=1u l=0.45u
XSB2 FBR T2B d2 VSS sg13_hv_nmos w=1u l=0.45u
XSA3 FBL T3  d3 VSS sg13_hv_nmos w=1u l=0.45u
XSB3 FBR T3B d3 VSS sg13_hv_nmos w=1u l=0.45u
XSA4 FBL T4  d4 VSS sg13_hv_nmos w=1u l=0.45u
XSB4 FBR T4B d4 VSS sg13_hv_nmos w=1u l=0.45u
* fixed unit on B, behind an always-on switch
XUF  df dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XSF  FBR VDD df VSS sg13_hv_nmos w=1u l=0.45u
* search element: one more unit on B only while SRCH=1, half an LSB, so that the search
* rounds (design review R2); dumped to VSS in normal mode
XUH  dh dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XSHB FBR SRCH  dh VSS sg13_hv_nmos w=1u l=0.45u
XSHD VSS SRCHB dh VSS sg13_hv_nmos w=1u l=0.45u
.ends tislew_input
