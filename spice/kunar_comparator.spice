*******************************************************************************
* kunar_comparator.spice   StrongARM comparator with NAND SR latch
*******************************************************************************

.subckt kunar_comparator INP INN REFP REFN CK Q QB VDD VSS

*==============================================================================
* Input pairs
*==============================================================================
* Signal and threshold pairs are one size, so their gates balance exactly at
* threshold whatever the tap pair. Node DA discharges faster when
* V(INP) - V(INN) > V(REFP) - V(REFN).
* 3.0/0.35 um each, 1.05 um2: sigma(offset) 10.5 mV to 11.3 mV and 0.82 ns
* at 1 mV at ss_cold in the tables of comparator_table.py
xm_inp    da    INP   tail  VSS  sky130_fd_pr__nfet_01v8  w=3.0  l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58
xm_refn   da    REFN  tail  VSS  sky130_fd_pr__nfet_01v8  w=3.0  l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58
xm_inn    db    INN   tail  VSS  sky130_fd_pr__nfet_01v8  w=3.0  l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58
xm_refp   db    REFP  tail  VSS  sky130_fd_pr__nfet_01v8  w=3.0  l=0.35  ad=0.87  as=0.87  pd=6.58  ps=6.58

* tail switch, about 0.1 V drop at the peak current
xm_tail   tail  CK    VSS   VSS  sky130_fd_pr__nfet_01v8  w=4.0  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

*==============================================================================
* Regenerative latch
*==============================================================================
* OA falls when side A wins
xm_na     oa    ob    da    VSS  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm_nb     ob    oa    db    VSS  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm_pa     oa    ob    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm_pb     ob    oa    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset switches, the internal nodes recharge well within half a period
xm_roa    oa    CK    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.18  ad=0.17  as=0.17  pd=1.78  ps=1.78
xm_rob    ob    CK    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.18  ad=0.17  as=0.17  pd=1.78  ps=1.78
xm_rda    da    CK    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.18  ad=0.17  as=0.17  pd=1.78  ps=1.78
xm_rdb    db    CK    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.18  ad=0.17  as=0.17  pd=1.78  ps=1.78

*==============================================================================
* Output buffers
*==============================================================================
* Two inverters keep the SR latch off OA and OB. Driven directly, the NAND
* inputs load OA and OB by their held state and the comparator keeps its last
* decision at 1 mV. The buffers and the latch are drawn at L = 0.25 um
* because at 0.15 um their leakage in reset reached 0.14 uA a comparator at
* ff_hot, and all fifteen sit in reset during power-down.
xm_ia_n   sa    oa    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.25  ad=0.12  as=0.12  pd=1.42  ps=1.42
xm_ia_p   sa    oa    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_ib_n   sb    ob    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.25  ad=0.12  as=0.12  pd=1.42  ps=1.42
xm_ib_p   sb    ob    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26

xm_sa_n   sna   sa    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_sa_p   sna   sa    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_sb_n   snb   sb    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_sb_p   snb   sb    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26

*==============================================================================
* NAND SR latch
*==============================================================================
* set by SNA low, reset by SNB low, holds while both are high in reset
xm_q_p1   Q     sna   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_q_p2   Q     QB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_q_n1   Q     sna   q_s   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_q_n2   q_s   QB    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26

xm_qb_p1  QB    snb   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_qb_p2  QB    Q     VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_qb_n1  QB    snb   qb_s  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_qb_n2  qb_s  Q     VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.25  ad=0.24  as=0.24  pd=2.26  ps=2.26

.ends kunar_comparator
