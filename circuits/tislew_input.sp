* tislew_input: B2, input pairs, folded-cascode summing stage and trim DAC
.subckt tislew_input VDD VSS IN FB VMID BN BPR BPF GP GN HP HN VBP VCP VCN VBN SRCH SRCHB OPEN OPENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B

* open and srch decode
* OPEN is decoded with SRCH here on the 3.3 V side, so that an up-shifter that powers up at
* random can never open the loop in normal mode.
XDN1 OSB OPEN  dn1   VSS sg13_hv_nmos w=0.5u l=0.45u
XDN2 dn1 SRCH  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XDP1 OSB OPEN  VDD   VDD sg13_hv_pmos w=0.5u l=0.4u
XDP2 OSB SRCH  VDD   VDD sg13_hv_pmos w=0.5u l=0.4u
XDN3 OS  OSB   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u
XDP3 OS  OSB   VDD   VDD sg13_hv_pmos w=1u   l=0.4u

* input selection
XTA1 IN   SRCHB INP  VSS sg13_hv_nmos w=2u l=0.45u  ; a few kOhm into ~0.1 pF of gate, far above 100 MHz
XTA2 IN   SRCH  INP  VDD sg13_hv_pmos w=4u l=0.4u
XTB1 VMID SRCH  INP  VSS sg13_hv_nmos w=2u l=0.45u
XTB2 VMID SRCHB INP  VDD sg13_hv_pmos w=4u l=0.4u
XTC1 FB   OSB   INN  VSS sg13_hv_nmos w=2u l=0.45u
XTC2 FB   OS    INN  VDD sg13_hv_pmos w=4u l=0.4u
XTD1 VMID OS    INN  VSS sg13_hv_nmos w=2u l=0.45u
XTD2 VMID OSB   INN  VDD sg13_hv_pmos w=4u l=0.4u

* nmos input pair
* M1 and M3 (gate INN) drain to the diode side of the fold and M2 and M4 (gate INP) to the
* output side, so OUT follows INP. DAC current into FBL raises OUT, into FBR lowers it.
XM1 FTL INN SN VSS sg13_hv_nmos w=20u l=2u ng=2      ; weak inversion, Vth mismatch near 1 mV
XM2 FTR INP SN VSS sg13_hv_nmos w=20u l=2u ng=2
XMTN SN VBN VSS VSS sg13_hv_nmos w=6u l=4u           ; tail 1.5 uA, 3 units
XMTNB SN BN VSS VSS sg13_hv_nmos w=5u l=1u           ; boost, 1:1 with BN's diode

* pmos input pair
* keep the pair's NWell on VDD: tied to SP, its gate-to-well charge flowed through the live
* device into the fold in every large step (~30 uA for 30 ns) and cut the nmos fold cascodes off.
XM3 FBL INN SP VDD sg13_hv_pmos w=80u l=2u ng=8      ; weak inversion with both tails at 0.3 V
XM4 FBR INP SP VDD sg13_hv_pmos w=80u l=2u ng=8
XMTP SP VBP VDD VDD sg13_hv_pmos w=18u l=4u          ; tail 1.5 uA, 3 units
XMTPR SP BPR VDD VDD sg13_hv_pmos w=10u l=1u
XMTPF SP BPF VDD VDD sg13_hv_pmos w=10u l=1u

* current switch
* the pair that runs out of headroom hands its tail, boost included, to the other pair.
XSWN  HP   VCN  SN  VSS sg13_hv_nmos w=10u l=1u      ; ~20 uA boosted tail; off by > 0.4 V at mid-supply
XSWPD HP   HP   VDD VDD sg13_hv_pmos w=20u l=1u
XSWPM SP   HP   VDD VDD sg13_hv_pmos w=20u l=1u
* the pmos pair at twice its tail has lower gm/Id, so the hand-over adds a fixed part of a tail,
* boost excluded; a 1.4:1 XSWPM would hand over 1.4 boosts too and overshoot the falling step
* into 10 pF at ff_hot. keep the limiter on the VDD side: below the switch, spx would float on
* leakage while the switch is off.
XLIM  spx  VBP  VDD VDD sg13_hv_pmos w=12u l=4u      ; 0.65 uA at 0.3 V, at most ~1 uA under boost
XSWX  SP   HP   spx VDD sg13_hv_pmos w=20u l=1u      ; 1:1 with XSWPD, so the extra grows with the hand-over
XSWP  swu  VCP  SP  VDD sg13_hv_pmos w=20u l=1u
XSWND swu  swu  VSS VSS sg13_hv_nmos w=10u l=1u
XSWNM SN   swu  VSS VSS sg13_hv_nmos w=10u l=1u
* the handed-over tail is copied into the fold sources too: near VDD the nmos pair carries both
* tails and both boosts, and sources sized for one tail let the fold collapse and OUT latch at VDD.
XSWNF sfp  swu  VSS VSS sg13_hv_nmos w=10u l=1u
XSFPD sfp  sfp  VDD VDD sg13_hv_pmos w=20u l=1u
* hold sfp near conduction: from zero current its copy lagged SN's and cut XMCPR off for ~8 ns.
XSFK  sfp  VBN  VSS VSS sg13_hv_nmos w=0.4u l=4u      ; ~0.1 uA
XSFPL FTL  sfp  VDD VDD sg13_hv_pmos w=24u l=1u
XSFPR FTR  sfp  VDD VDD sg13_hv_pmos w=24u l=1u
XSWPF HN   HP   VDD VDD sg13_hv_pmos w=20u l=1u
XSFND HN   HN   VSS VSS sg13_hv_nmos w=10u l=1u
XSFNL FBL  HN   VSS VSS sg13_hv_nmos w=12u l=1u
XSFNR FBR  HN   VSS VSS sg13_hv_nmos w=12u l=1u
* the limiter's extra into SP needs a top fold copy of its own: bottom copies cancel in the mirror.
XSWTL FTL  HP   VDD VDD sg13_hv_pmos w=12u l=1u      ; 0.6:1 with XSWPD, above XLIM's extra
XSWTR FTR  HP   VDD VDD sg13_hv_pmos w=12u l=1u

* falling-edge sink
* a falling INP pulls kd down through XCK and XKD sinks from FBR the charge that SP, falling
* ~1 V, pushes there through M4 (~0.1 pF of junctions); a rising INP only lifts kd, XKD stays off.
XCK   kd   INP  cap_cmim w=8.2u l=8.2u              ; ~100 fF, top plate at kd
XKD   FBR  VBN  kd  VSS sg13_hv_nmos w=10u l=1u      ; a few nA at rest, at 85 C
* keep kd's only dc path through a diode, with no bias sink: a sink's current moved from FBR to
* kd's recovery for microseconds after each rise, 0.6 mV of error 5 us after the step.
XKC   kd   kd   VSS VSS sg13_hv_nmos w=4u l=1u       ; sets kd at rest, clamps it on a rise
* twin on FBL for the same rest current, kdb loaded like kd
XCKB  kdb  VSS  cap_cmim w=8.2u l=8.2u
XKDB  FBL  VBN  kdb VSS sg13_hv_nmos w=10u l=1u
XKCB  kdb  kdb  VSS VSS sg13_hv_nmos w=4u l=1u

* folded-cascode summing stage
* the boost copies into the fold are 1.2:1 against the tails' 1:1, because the fold copy works at
* ~0.3 V of VSD and channel-length modulation leaves a 1:1 copy short of the tail. More costs
* slew, since the surplus flows into GP against the tails' pull.
XMPL  FTL VBP VDD VDD sg13_hv_pmos w=42u l=4u        ; 3.5 uA: both tails and 0.5 uA of cascode
XMPR  FTR VBP VDD VDD sg13_hv_pmos w=42u l=4u
XMPLR FTL BPR VDD VDD sg13_hv_pmos w=12u l=1u  ; 1.2:1 with the rising line's diode
XMPRR FTR BPR VDD VDD sg13_hv_pmos w=12u l=1u
XMPLF FTL BPF VDD VDD sg13_hv_pmos w=24u l=1u ng=2  ; 2.4:1 with the falling line's
XMPRF FTR BPF VDD VDD sg13_hv_pmos w=24u l=1u ng=2
XMCPL YL  VCP FTL VDD sg13_hv_pmos w=40u l=1u ng=4   ; top sources saturated at a boosted ~40 uA
XMCPR GP  VCP FTR VDD sg13_hv_pmos w=40u l=1u ng=4
XMCNL YL  VCN FBL VSS sg13_hv_nmos w=40u l=1u ng=4   ; wide: little vds at ~45 uA with GN near VSS
XMCNR GN  VCN FBR VSS sg13_hv_nmos w=40u l=1u ng=4
XMNL  FBL YL  VSS VSS sg13_hv_nmos w=36u l=4u        ; bottom mirror, wide for a boosted ~25 uA at low vds
XMNR  FBR YL  VSS VSS sg13_hv_nmos w=36u l=4u
XMNLB FBL BN  VSS VSS sg13_hv_nmos w=6u l=1u  ; 1.2:1 with BN's diode
XMNRB FBR BN  VSS VSS sg13_hv_nmos w=6u l=1u

* trim dac reference
* gm is PTAT, so a PTAT unit would give a PTAT step. The master mixes in a part that falls with
* temperature, so that the step tracks the offset's own drift; the mix is set on the drift bench.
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
* master diode, nine units
XDMD0 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD1 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD2 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD3 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD4 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD5 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD6 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD7 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XDMD8 dref dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 0, one unit
XU0_0 d0 dref VDD VDD sg13_hv_pmos w=0.3u l=20u  ; Vsg ~0.9 V at 17 nA, low gm/Id: little current mismatch
* bit 1, two units
XU1_0 d1 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU1_1 d1 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 2, four units
XU2_0 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU2_1 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU2_2 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU2_3 d2 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 3, eight units
XU3_0 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_1 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_2 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_3 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_4 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_5 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_6 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XU3_7 d3 dref VDD VDD sg13_hv_pmos w=0.3u l=20u
* bit 4, sixteen units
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
* steering, a bit at 1 to FBL and at 0 to FBR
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
* fixed unit, balance on code 16
XUF  df dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XSF  FBR VDD df VSS sg13_hv_nmos w=1u l=0.45u     ; always on, the same drop as a steering switch
* search element
* one more unit on FBR, half an LSB, only while SRCH is asserted, so that the search rounds.
XUH  dh dref VDD VDD sg13_hv_pmos w=0.3u l=20u
XSHB FBR SRCH  dh VSS sg13_hv_nmos w=1u l=0.45u
XSHD VSS SRCHB dh VSS sg13_hv_nmos w=1u l=0.45u  ; dumped to VSS in normal mode
.ends tislew_input
