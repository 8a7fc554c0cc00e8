* data line: five sections, 150 pF and 5 kOhm
* plain r and c: the panel's glass line is outside the chip
.subckt tislew_line NEAR FAR
R1 NEAR l1  1k
C1 l1   0   30p
R2 l1   l2  1k
C2 l2   0   30p
R3 l2   l3  1k
C3 l3   0   30p
R4 l3   l4  1k
C4 l4   0   30p
R5 l4   FAR 1k
C5 FAR  0   30p
.ends tislew_line

* resistor-string tap: 10 kOhm and 1 pF of pin and wire
* keep the 1 pF: with ~10 fF of gates alone the simulator stopped at IN during power-up
.subckt tislew_src DAC PIN
R1 DAC PIN 10k
C1 PIN 0   1p
.ends tislew_src

* fixed code and mode levels through kit buffers
.subckt tislew_logic_fixed VDDL VSS T4 T3 T2 T1 T0 SRCH OPEN code=16 srch=0 open=0
V4 a4 VSS {vddl*(floor(code/16)-2*floor(code/32))}
V3 a3 VSS {vddl*(floor(code/8)-2*floor(code/16))}
V2 a2 VSS {vddl*(floor(code/4)-2*floor(code/8))}
V1 a1 VSS {vddl*(floor(code/2)-2*floor(code/4))}
V0 a0 VSS {vddl*(code-2*floor(code/2))}
VS as VSS {vddl*srch}
VO ao VSS {vddl*open}
XB4 T4   a4 VDDL VSS sg13g2_buf_1
XB3 T3   a3 VDDL VSS sg13g2_buf_1
XB2 T2   a2 VDDL VSS sg13g2_buf_1
XB1 T1   a1 VDDL VSS sg13g2_buf_1
XB0 T0   a0 VDDL VSS sg13g2_buf_1
XBS SRCH as VDDL VSS sg13g2_buf_1
XBO OPEN ao VDDL VSS sg13g2_buf_1
.ends tislew_logic_fixed
