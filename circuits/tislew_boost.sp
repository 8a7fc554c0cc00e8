* tislew_boost: B3, the input-output time-difference boost
.subckt tislew_boost VDD VSS IN OUT BN BPR BPF VBP VBN SRCH SRCHB

* Two detectors, one for each direction, none with a tail. Each copies OUT into a
* low-impedance node Y with a folded flipped follower (F, with 0.2 uA from I; C folds F's surplus
* onto S's gate D against 0.1 uA from K; S absorbs what flows in R) and senses IN on the gate of
* A, whose source meets Y through R. A has 1/40 of F's W/L, so it carries a few nA at no gap;
* its current grows with the gap, steeply (weak inversion), then at no more than 1/R. The
* rising one is NMOS: near VSS its Y clips at ~0.1 V, above the copy of OUT, and it weakens,
* but IN is then high on every large rising step. The falling one is the PMOS mirror image.
* (A detector of each type for each direction left the channel's operating point unsolvable.)

* rising: NMOS, current drawn from DS
XRNF PRN OUT YRN VSS sg13_hv_nmos w=40u l=1u ng=4
XRNI PRN VBP VDD VDD sg13_hv_pmos w=2.4u l=4u
XRNC DRN VBP PRN VDD sg13_hv_pmos w=20u l=1u ng=2
XRNK DRN VBN VSS VSS sg13_hv_nmos w=0.4u l=4u
XRNS YRN DRN VSS VSS sg13_hv_nmos w=4u l=0.5u
XRNA DS IN XRN VSS sg13_hv_nmos w=2u l=2u
XRNR XRN YRN VSS rppd w=0.5u l=86u

* falling: PMOS, current pushed into BS
XFPF PFP OUT YFP VDD sg13_hv_pmos w=80u l=1u ng=8
XFPI PFP VBN VSS VSS sg13_hv_nmos w=0.8u l=4u
XFPC DFP VBN PFP VSS sg13_hv_nmos w=10u l=1u
XFPK DFP VBP VDD VDD sg13_hv_pmos w=1.2u l=4u
XFPS YFP DFP VDD VDD sg13_hv_pmos w=8u l=0.5u
XFPA BSF IN XFP VDD sg13_hv_pmos w=4u l=2u
XFPR XFP YFP VSS rppd w=0.5u l=86u

* rising line: the rising detector's current mirrored into BSR
XDSD DS  DS  VDD VDD sg13_hv_pmos w=4u l=0.5u
XDSM BSR DS  VDD VDD sg13_hv_pmos w=4u l=0.5u
XBRD BSR BSR VSS VSS sg13_hv_nmos w=2u l=0.5u
XBRT BSR VBN VSS VSS sg13_hv_nmos w=3u l=4u          ; dead zone, the first 0.75 uA
XBRO BSR SRCH VSS VSS sg13_hv_nmos w=1u l=0.45u      ; held off in search
XBPRD BPR BPR VDD VDD sg13_hv_pmos w=10u l=1u
XBRM BPR BSR brl VSS sg13_hv_nmos w=2u l=0.5u
XBRL brl VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8   ; cap 48 units, 24 uA at tt

* falling line: the falling detector pushes into BSF
XBFD BSF BSF VSS VSS sg13_hv_nmos w=2u l=0.5u
XBFT BSF VBN VSS VSS sg13_hv_nmos w=3u l=4u
XBFO BSF SRCH VSS VSS sg13_hv_nmos w=1u l=0.45u
XBPFD BPF BPF VDD VDD sg13_hv_pmos w=10u l=1u
XBFM BPF BSF bfl VSS sg13_hv_nmos w=4u l=0.5u
XBFL bfl VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8

* both lines into the NMOS line BN
XBNR BN  BPR VDD VDD sg13_hv_pmos w=10u l=1u
XBNF BN  BPF VDD VDD sg13_hv_pmos w=10u l=1u
XBND BN  BN  VSS VSS sg13_hv_nmos w=5u l=1u
.ends tislew_boost
