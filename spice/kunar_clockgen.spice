**********************************************************************
* kunar_clockgen.spice   two-phase non-overlapping clock generator
**********************************************************************
.subckt kunar_clockgen CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB CKO CKE PRE PREB VDD VSS

*---------------------------------------------------------------------
* Input buffers
*---------------------------------------------------------------------
XICK1P    CKB0   CLK    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XICK1N    CKB0   CLK    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XICK2P    CK0    CKB0   VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XICK2N    CK0    CKB0   VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIEN1P    ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIEN1N    ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIEN2P    ENI    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIEN2N    ENI    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

*---------------------------------------------------------------------
* Non-overlap latch
*---------------------------------------------------------------------
* Each request waits for the other phase to fall at its load, plus a
* six-inverter delay that sets the 2 ns gap.
XNR1PA    NR1M1  CKB0   VDD    VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNR1PB    NR1M2  FB2    NR1M1  VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNR1PC    R1     ENB    NR1M2  VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNR1NA    R1     CKB0   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNR1NB    R1     FB2    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNR1NC    R1     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNR2PA    NR2M1  CK0    VDD    VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNR2PB    NR2M2  FB1    NR2M1  VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNR2PC    R2     ENB    NR2M2  VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
XNR2NA    R2     CK0    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNR2NB    R2     FB1    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNR2NC    R2     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIF11P    F11    P1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF11N    F11    P1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF12P    F12    F11    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF12N    F12    F11    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF13P    F13    F12    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF13N    F13    F12    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF14P    F14    F13    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF14N    F14    F13    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF15P    F15    F14    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF15N    F15    F14    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF16P    FB1    F15    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF16N    FB1    F15    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF21P    F21    P2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF21N    F21    P2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF22P    F22    F21    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF22N    F22    F21    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF23P    F23    F22    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF23N    F23    F22    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF24P    F24    F23    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF24N    F24    F23    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF25P    F25    F24    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF25N    F25    F24    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF26P    FB2    F25    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XIF26N    FB2    F25    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42   ps=1.42

*---------------------------------------------------------------------
* Phase 1
*---------------------------------------------------------------------
* early copy
XIE1AP    E1B    R1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIE1AN    E1B    R1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIE1BP    E1     E1B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIE1BN    E1     E1B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIE1CP    P1E    E1B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.18  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIE1CN    P1E    E1B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XIE1DP    P1EB   E1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.18  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIE1DN    P1EB   E1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
* falling-edge delay of 0.7 ns
XID11P    D11    R1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID11N    D11    R1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID12P    D12    D11    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID12N    D12    D11    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID13P    D13    D12    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID13N    D13    D12    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID14P    D14    D13    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID14N    D14    D13    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
* late phase, rises with the early copy
XNL1PA    NL1M   R1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58
XNL1PB    L1B    D14    NL1M   VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58
XNL1NA    L1B    R1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNL1NB    L1B    D14    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIL1AP    L1     L1B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIL1AN    L1     L1B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIL1BP    P1     L1B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=20    l=0.18  ad=5.8    as=5.8    pd=40.58  ps=40.58
XIL1BN    P1     L1B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIL1CP    P1B    L1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=20    l=0.18  ad=5.8    as=5.8    pd=40.58  ps=40.58
XIL1CN    P1B    L1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
* comparator clock, high from the early fall to the next rise
XNK1PA    K1B    E1B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNK1PB    K1B    ENI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNK1NA    K1B    E1B    NK1M   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNK1NB    NK1M   ENI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIK1P     CKO    K1B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.18  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIK1N     CKO    K1B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

*---------------------------------------------------------------------
* Phase 2
*---------------------------------------------------------------------
* early copy
XIE2AP    E2B    R2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIE2AN    E2B    R2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIE2BP    E2     E2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIE2BN    E2     E2B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIE2CP    P2E    E2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.18  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIE2CN    P2E    E2B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XIE2DP    P2EB   E2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.18  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIE2DN    P2EB   E2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
* falling-edge delay of 0.7 ns
XID21P    D21    R2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID21N    D21    R2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID22P    D22    D21    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID22N    D22    D21    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID23P    D23    D22    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID23N    D23    D22    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID24P    D24    D23    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XID24N    D24    D23    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
* late phase, rises with the early copy
XNL2PA    NL2M   R2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58
XNL2PB    L2B    D24    NL2M   VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58
XNL2NA    L2B    R2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNL2NB    L2B    D24    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIL2AP    L2     L2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIL2AN    L2     L2B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIL2BP    P2     L2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=20    l=0.18  ad=5.8    as=5.8    pd=40.58  ps=40.58
XIL2BN    P2     L2B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIL2CP    P2B    L2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=20    l=0.18  ad=5.8    as=5.8    pd=40.58  ps=40.58
XIL2CN    P2B    L2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
* comparator clock, high from the early fall to the next rise
XNK2PA    K2B    E2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNK2PB    K2B    ENI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNK2NA    K2B    E2B    NK2M   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNK2NB    NK2M   ENI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIK2P     CKE    K2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.18  ad=2.32   as=2.32   pd=16.58  ps=16.58
XIK2N     CKE    K2B    VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

*---------------------------------------------------------------------
* Preset counter
*---------------------------------------------------------------------
* Three flip-flops shift in a one on each phase-1 rise, cleared while EN is
* low. The masters take their input during the early phase 2 and the slaves
* during the early phase 1, which never overlap, so a one cannot run through
* a master and a slave on one edge; clocked from CK0 and CKB0, the inverter
* skew between the two let a slow edge shift two places at once and end PRE
* a period early (failures/clockgen-counter-race.rst).
XTM1N     A1     E2     VDD    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTM1P     A1     E2B    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM1PA    B1     A1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM1PB    B1     ENI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM1NA    B1     A1     NM1M   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM1NB    NM1M   ENI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIM1P     C1     B1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIM1N     C1     B1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTMF1N    A1     E2B    C1     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTMF1P    A1     E2     C1     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XTS1N     S1     E1     B1     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTS1P     S1     E1B    B1     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNS1PA    NS1M   S1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNS1PB    Q1     ENB    NS1M   VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNS1NA    Q1     S1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNS1NB    Q1     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIS1P     T1     Q1     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIS1N     T1     Q1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTSF1N    S1     E1B    T1     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTSF1P    S1     E1     T1     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XTM2N     A2     E2     Q1     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTM2P     A2     E2B    Q1     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM2PA    B2     A2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM2PB    B2     ENI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM2NA    B2     A2     NM2M   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM2NB    NM2M   ENI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIM2P     C2     B2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIM2N     C2     B2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTMF2N    A2     E2B    C2     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTMF2P    A2     E2     C2     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XTS2N     S2     E1     B2     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTS2P     S2     E1B    B2     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNS2PA    NS2M   S2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNS2PB    Q2     ENB    NS2M   VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNS2NA    Q2     S2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNS2NB    Q2     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIS2P     T2     Q2     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIS2N     T2     Q2     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTSF2N    S2     E1B    T2     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTSF2P    S2     E1     T2     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XTM3N     A3     E2     Q2     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTM3P     A3     E2B    Q2     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM3PA    B3     A3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM3PB    B3     ENI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM3NA    B3     A3     NM3M   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNM3NB    NM3M   ENI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIM3P     C3     B3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIM3N     C3     B3     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTMF3N    A3     E2B    C3     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTMF3P    A3     E2     C3     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XTS3N     S3     E1     B3     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTS3P     S3     E1B    B3     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNS3PA    NS3M   S3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNS3PB    Q3     ENB    NS3M   VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNS3NA    Q3     S3     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNS3NB    Q3     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIS3P     T3     Q3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIS3N     T3     Q3     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTSF3N    S3     E1B    T3     VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XTSF3P    S3     E1     T3     VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Preset outputs
*---------------------------------------------------------------------
XNPRPA    NPRM   Q3     VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPRPB    PRI    ENB    NPRM   VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNPRNA    PRI    Q3     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XNPRNB    PRI    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XIPRAP    PRIB   PRI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.18  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIPRAN    PRIB   PRI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIPRBP    PREB   PRI    VDD    VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.18  ad=1.45   as=1.45   pd=10.58  ps=10.58
XIPRBN    PREB   PRI    VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIPRCP    PRE    PRIB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.18  ad=1.45   as=1.45   pd=10.58  ps=10.58
XIPRCN    PRE    PRIB   VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
.ends kunar_clockgen
