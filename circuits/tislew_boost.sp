* tislew_boost: B3, the input-output time-difference boost
.subckt tislew_boost VDD VSS IN OUT BN BPR BPF VBP VBN SRCH SRCHB

* each detector copies OUT into a low-impedance node Y and senses IN on the gate of A, whose
* source meets Y through R, so its current grows with the gap and at most as 1/R. There is one
* detector a direction: one of each type for each direction left the operating point unsolvable.

* rising detector, nmos
XRNF PRN OUT YRN VSS sg13_hv_nmos w=40u l=1u ng=4    ; flipped follower F
XRNI PRN VBP VDD VDD sg13_hv_pmos w=2.4u l=4u        ; 0.2 uA into F
XRNC DRN VBP PRN VDD sg13_hv_pmos w=4u l=1u          ; folds F's surplus onto D; narrow: its drain loads D
XRNK DRN VBN VSS VSS sg13_hv_nmos w=0.4u l=4u        ; 0.1 uA against it
XRNS YRN DRN VSS VSS sg13_hv_nmos w=4u l=0.5u        ; absorbs what flows in R
XRNA DS IN XRN VSS sg13_hv_nmos w=2u l=2u            ; 1/40 of F's W/L: a few nA at no gap
XRNR XRN YRN VSS rppd w=0.5u l=46u                   ; slope: g_b 0.89 of the pairs' gm at tt
XRNL DRN DRN VSS VSS sg13_hv_nmos w=0.45u l=14u      ; clamp: D off the rail; longer, a higher cap

* falling detector, pmos
XFPF PFP OUT YFP VDD sg13_hv_pmos w=80u l=1u ng=8
XFPI PFP VBN VSS VSS sg13_hv_nmos w=0.8u l=4u
XFPC DFP VBN PFP VSS sg13_hv_nmos w=2u l=1u
XFPK DFP VBP VDD VDD sg13_hv_pmos w=1.2u l=4u
XFPS YFP DFP VDD VDD sg13_hv_pmos w=8u l=0.5u
XFPA BSF IN XFP VDD sg13_hv_pmos w=4u l=2u
XFPR XFP YFP VSS rppd w=0.5u l=46u
XFPL DFP DFP VDD VDD sg13_hv_pmos w=0.45u l=4u       ; clamp: 7u released the line early

* rising line
XDSD DS  DS  VDD VDD sg13_hv_pmos w=4u l=0.5u
XDSM BSR DS  VDD VDD sg13_hv_pmos w=4u l=0.5u
XBRD BSR BSR VSS VSS sg13_hv_nmos w=4u l=1u           ; l=1u: at 0.5u dibl raised the copy near the threshold
XBRT BSR VBN VSS VSS sg13_hv_nmos w=1.5u l=4u        ; dead zone, 0.38 uA: 0.75 uA lagged 2 us ramps
XBRO BSR SRCH VSS VSS sg13_hv_nmos w=1u l=0.45u      ; held off in search
XBPRD BPR BPR VDD VDD sg13_hv_pmos w=10u l=1u
XBRM BPR BSR brl VSS sg13_hv_nmos w=4u l=1u
XBRL brl VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8   ; cap 48 units, 24 uA at tt

* falling line
XBFD BSF BSF VSS VSS sg13_hv_nmos w=4u l=1u
XBFT BSF VBN VSS VSS sg13_hv_nmos w=0.75u l=4u       ; dead zone, 0.19 uA: 0.75 uA lagged 2 us ramps
XBFO BSF SRCH VSS VSS sg13_hv_nmos w=1u l=0.45u
XBPFD BPF BPF VDD VDD sg13_hv_pmos w=10u l=1u
XBFM BPF BSF bfl VSS sg13_hv_nmos w=8u l=1u           ; 2:1
XBFL bfl VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8

* nmos line
XBNR BN  BPR VDD VDD sg13_hv_pmos w=10u l=1u
XBNF BN  BPF VDD VDD sg13_hv_pmos w=10u l=1u
XBND BN  BN  VSS VSS sg13_hv_nmos w=5u l=1u
.ends tislew_boost
