* KUNAR comparator testbench
*******************************************************************************
* comparator.sp   delay, decisions and current of kunar_comparator
*******************************************************************************

.param vcm       = 0.9
.param overdrive = 1m
.param near      = 5m
.param period    = {1/fclk}

*==============================================================================
* Supplies and taps
*==============================================================================
vdd       vdd     0     {vdd}
vdd_meas  vddm    0     {vdd}
vss       vss     0     0

* period as a node voltage, for the control block
vperiod   period  0     {period}
rperiod   period  0     1meg

vt07      t07s    0     0.7
vt08      t08s    0     0.8
vt09      t09s    0     0.9
vt10      t10s    0     1.0
vt11      t11s    0     1.1
rt07      t07s    t07   10
rt08      t08s    t08   10
rt09      t09s    t09   10
rt10      t10s    t10   10
rt11      t11s    t11   10

*==============================================================================
* Clock
*==============================================================================
* CK rises at 50 ns and every period after.
vck       cks     0     pulse(0 {vdd} 50n 0.5n 0.5n {period/2-0.5n} {period})
rck       cks     ck    50

*==============================================================================
* Signals at each threshold
*==============================================================================
* Each pair sits at its threshold and steps by the overdrive, positive in
* odd decisions and negative in even ones, at mid-reset so the latch toggles.
* The comparator at 0 takes 1 mV. The others take 5 mV, because the signal
* pins' 50 ohm against the taps' 10 ohm shifts their thresholds by up to
* 2 mV through kickback.
.param toggle = {2*period}
.param start  = {period}

vsp_m4    sp_m4s  0     pulse({vcm-0.2+near/2} {vcm-0.2-near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsn_m4    sn_m4s  0     pulse({vcm+0.2-near/2} {vcm+0.2+near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsp_m2    sp_m2s  0     pulse({vcm-0.1+near/2} {vcm-0.1-near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsn_m2    sn_m2s  0     pulse({vcm+0.1-near/2} {vcm+0.1+near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsp_0     sp_0s   0     pulse({vcm+overdrive/2}     {vcm-overdrive/2}     {start} 0.5n 0.5n {period-0.5n} {toggle})
vsn_0     sn_0s   0     pulse({vcm-overdrive/2}     {vcm+overdrive/2}     {start} 0.5n 0.5n {period-0.5n} {toggle})
vsp_p2    sp_p2s  0     pulse({vcm+0.1+near/2} {vcm+0.1-near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsn_p2    sn_p2s  0     pulse({vcm-0.1-near/2} {vcm-0.1+near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsp_p4    sp_p4s  0     pulse({vcm+0.2+near/2} {vcm+0.2-near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsn_p4    sn_p4s  0     pulse({vcm-0.2-near/2} {vcm-0.2+near/2} {start} 0.5n 0.5n {period-0.5n} {toggle})

rsp_m4    sp_m4s  sp_m4 50
rsn_m4    sn_m4s  sn_m4 50
rsp_m2    sp_m2s  sp_m2 50
rsn_m2    sn_m2s  sn_m2 50
rsp_0     sp_0s   sp_0  50
rsn_0     sn_0s   sn_0  50
rsp_p2    sp_p2s  sp_p2 50
rsn_p2    sn_p2s  sn_p2 50
rsp_p4    sp_p4s  sp_p4 50
rsn_p4    sn_p4s  sn_p4 50

*==============================================================================
* Comparators
*==============================================================================
* thresholds -0.4 V, -0.2 V, 0, +0.2 V, +0.4 V; the one at 0 has its own supply
x_m4      sp_m4 sn_m4 t07 t11 ck q_m4 qb_m4 vdd  vss kunar_comparator
x_m2      sp_m2 sn_m2 t08 t10 ck q_m2 qb_m2 vdd  vss kunar_comparator
x_0       sp_0  sn_0  t09 t09 ck q_0  qb_0  vddm vss kunar_comparator
x_p2      sp_p2 sn_p2 t10 t08 ck q_p2 qb_p2 vdd  vss kunar_comparator
x_p4      sp_p4 sn_p4 t11 t07 ck q_p4 qb_p4 vdd  vss kunar_comparator

* input capacitance, 10 mV steps in reset and while latched
vcin      cins    0     pwl(0 0.95 190n 0.95 190.5n 0.96 290n 0.96 290.5n 0.95)
rcin      cins    cin   50
x_cin     cin   t09   t09 t09 ck q_cin qb_cin vdd vss kunar_comparator
c_q_cin   q_cin  0  5f
c_qb_cin  qb_cin 0  5f

* logic input load, estimate
c_q_m4    q_m4   0  5f
c_qb_m4   qb_m4  0  5f
c_q_m2    q_m2   0  5f
c_qb_m2   qb_m2  0  5f
c_q_0     q_0    0  5f
c_qb_0    qb_0   0  5f
c_q_p2    q_p2   0  5f
c_qb_p2   qb_p2  0  5f
c_q_p4    q_p4   0  5f
c_qb_p4   qb_p4  0  5f

*==============================================================================
* Analysis
*==============================================================================
.tran 10p 1050n

.control
set num_threads=1
save v(ck) v(vdd) v(period) i(vdd_meas) i(vcin) v(q_m4) v(qb_m4) v(q_m2) v(qb_m2) v(q_0) v(qb_0) v(q_p2) v(qb_p2) v(q_p4) v(qb_p4)
run

meas tran supply find v(vdd) at=1n
meas tran tper find v(period) at=1n
let half   = supply / 2
let errors = 0
let worst_m4 = 0
let worst_m2 = 0
let worst_0  = 0
let worst_p2 = 0
let worst_p4 = 0

* decisions 2 to 5 (CK rises at 250, 450, 650, 850 ns); the even ones are negative
foreach name m4 m2 0 p2 p4
  let k = 2
  while k <= 5
    let tck = 50e-9 + (k - 1) * tper
    let tlate = tck + 20e-9
    let even = k - 2 * floor(k / 2)
    if even = 0
      meas tran dly trig v(ck) val=$&half rise=$&k targ v(qb_$name) val=$&half rise=1 td=$&tck
      meas tran late find v(q_$name) at=$&tlate
      if late > half
        let errors = errors + 1
      end
    else
      meas tran dly trig v(ck) val=$&half rise=$&k targ v(q_$name) val=$&half rise=1 td=$&tck
      meas tran late find v(q_$name) at=$&tlate
      if late < half
        let errors = errors + 1
      end
    end
    let worst_$name = max(worst_$name, dly)
    let k = k + 1
  end
end

* current of the comparator at 0 over four periods, then at rest
meas tran iavg  avg i(vdd_meas) from=250n to=1050n
meas tran ireset avg i(vdd_meas) from=200n to=245n
meas tran ilatch avg i(vdd_meas) from=300n to=345n

* input charge of each step and the kickback charge of one decision
meas tran qreset integ i(vcin) from=185n to=215n
meas tran qlatch integ i(vcin) from=285n to=315n
meas tran qkick integ i(vcin) from=249n to=260n

let delay = worst_0 * 1e9
let delay_near = max(max(worst_m4, worst_m2), max(worst_p2, worst_p4)) * 1e9
let cin_reset = abs(qreset) / 10m * 1e15
let cin_latch = abs(qlatch) / 10m * 1e15
let kick = qkick * 1e15
let current = -iavg * 1e6
let energy = -iavg * supply * tper * 1e15
let reset_na = -ireset * 1e9
let latch_na = -ilatch * 1e9
echo "delay_ns = $&delay"
echo "delay_5mv_ns = $&delay_near"
echo "decision_errors = $&errors"
echo "cin_reset_ff = $&cin_reset"
echo "cin_latched_ff = $&cin_latch"
echo "kickback_fc = $&kick"
echo "current_ua = $&current"
echo "energy_fj = $&energy"
echo "reset_current_na = $&reset_na"
echo "latched_current_na = $&latch_na"
.endc

.end
