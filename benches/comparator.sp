* KUNAR comparator testbench
*******************************************************************************
* comparator.sp   decision time and current of kunar_comparator at 1 mV
*******************************************************************************

.param vcm       = 0.9
.param overdrive = 1m
.param period    = {1/fclk}

*==============================================================================
* Supplies and tap
*==============================================================================
vdd       vdd     0     {vdd}
vss       vss     0     0

* period as a node voltage, for the control block
vperiod   period  0     {period}
rperiod   period  0     1meg

vt09      t09s    0     0.9
rt09      t09s    t09   10

*==============================================================================
* Clock
*==============================================================================
* CK rises at 50 ns and every period after.
vck       cks     0     pulse(0 {vdd} 50n 0.5n 0.5n {period/2-0.5n} {period})
rck       cks     ck    50

*==============================================================================
* Signal at threshold 0
*==============================================================================
* The pair steps by the overdrive at mid-reset, positive for odd decisions and
* negative for even ones, so the latch toggles every period.
.param toggle = {2*period}
.param start  = {period}

vsp       sps     0     pulse({vcm+overdrive/2} {vcm-overdrive/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
vsn       sns     0     pulse({vcm-overdrive/2} {vcm+overdrive/2} {start} 0.5n 0.5n {period-0.5n} {toggle})
rsp       sps     sp    50
rsn       sns     sn    50

xcmp      sp sn t09 t09 ck q qb vdd vss kunar_comparator

* logic input load, estimate
c_q       q      0  5f
c_qb      qb     0  5f

*==============================================================================
* Analysis
*==============================================================================
.control
set num_threads=1
save v(ck) v(vdd) v(period) i(vdd) v(q) v(qb)
tran 10p 500n

meas tran supply find v(vdd) at=1n
meas tran tper find v(period) at=1n
let half   = supply / 2
let errors = 0
let worst  = 0

* decisions 2 and 3 (CK rises at 250 and 450 ns), negative then positive
let k = 2
while k <= 3
  let tck = 50e-9 + (k - 1) * tper
  let tlate = tck + 20e-9
  let even = k - 2 * floor(k / 2)
  * a measure that fails keeps this second and fails the row
  let dly = 1
  if even = 0
    meas tran dly trig v(ck) val=$&half rise=$&k targ v(qb) val=$&half rise=1 td=$&tck
    meas tran late find v(q) at=$&tlate
    if late > half
      let errors = errors + 1
    end
  else
    meas tran dly trig v(ck) val=$&half rise=$&k targ v(q) val=$&half rise=1 td=$&tck
    meas tran late find v(q) at=$&tlate
    if late < half
      let errors = errors + 1
    end
  end
  let worst = max(worst, dly)
  let k = k + 1
end

* current over the two decisions, one period each
meas tran iavg avg i(vdd) from=250n to=450n

let delay = worst * 1e9
let current = -iavg * 1e6
let energy = -iavg * supply * tper * 1e15
echo "delay_ns = $&delay"
echo "decision_errors = $&errors"
echo "current_ua = $&current"
echo "energy_fj = $&energy"
.endc

.end
