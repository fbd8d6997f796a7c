* KUNAR comparator offset testbench
*******************************************************************************
* comparator_offset.sp   input-referred offset of kunar_comparator at threshold 0
*******************************************************************************

.param vcm    = 0.9
.param vdiff  = 0
.param vfirst = 0
.param period = {1/fclk}

*==============================================================================
* Supplies, references and ladder
*==============================================================================
vdd       vdd     0     {vdd}
vss       vss     0     0

vrefp     refps   0     1.3
vrefn     refns   0     0.5
rrefp     refps   vrefp 10
rrefn     refns   vrefn 10

ven       ens     0     {vdd}
ren       ens     en    50

.include ../spice/kunar_refladder.spice
xladder   vrefp vrefn en t07 t08 t09 t10 t11 vdd vss  kunar_refladder

*==============================================================================
* Clock
*==============================================================================
* CK rises at 50 ns and 250 ns. The first decision is taken at vfirst and
* the second, the one read, at vdiff.
vck       cks     0     pulse(0 {vdd} 50n 0.5n 0.5n {period/2-0.5n} {period})
rck       cks     ck    50

*==============================================================================
* Residue and comparator
*==============================================================================
* A stage-6 output through the 500 ohm of a quarter-scale stage, into the
* flash's threshold-0 comparator with the flash's own input isolation
* (kunar_flash.spice): 40 kohm and 31 fF on each gate, residue and tap
* alike. The residue steps from vfirst to vdiff in reset, at 160 ns.
vsp       sps     0     pulse({vcm+vfirst/2} {vcm+vdiff/2} 160n 0.5n 0.5n 1 2)
vsn       sns     0     pulse({vcm-vfirst/2} {vcm-vdiff/2} 160n 0.5n 0.5n 1 2)
rsp       sps     sp    500
rsn       sns     sn    500

xrsp      sp    gsp   vss  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xrsn      sn    gsn   vss  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xrrp      t09   grp   vss  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xrrn      t09   grn   vss  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xcsp      gsp   vss   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xcsn      gsn   vss   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xcrp      grp   vss   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xcrn      grn   vss   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80

xcmp      gsp gsn grp grn ck q qb vdd vss  kunar_comparator

* logic input load, estimate
c_q       q      0  5f
c_qb      qb     0  5f

*==============================================================================
* Analysis
*==============================================================================
* The threshold is found by bisection on vdiff between -80 mV and +80 mV,
* one transient of two decisions a step. A decision can lean on the one
* before it, so the search runs twice, after a first decision at -100 mV and
* at +100 mV, and the offset is the mean of the two thresholds.
.control
set num_threads=1
option klu
save v(vdd) v(ck) v(q) v(gsp) v(gsn) v(grp) v(grn)

* Vectors live in the plot of their transient, so the search keeps its
* state in variables.
set failed = 0
foreach first -0.1 0.1
  alterparam vfirst = $first

  * both ends first: -80 mV must read low and +80 mV high
  foreach end -0.08 0.08
    alterparam vdiff = $end
    reset
    tran 0.1n 270n
    let decided = -1
    meas tran decided find v(q) at=265n
    let above = decided gt v(vdd)[0] / 2
    let wrong = (decided lt -0.5) + (above ne ($end gt 0))
    if wrong > 0
      set failed = 1
    end
  end

  * eleven halvings, 0.08 mV resolution
  set low = -0.08
  set high = 0.08
  set steps = 0
  while $steps < 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vdiff = $middle
    reset
    tran 0.1n 270n
    let decided = -1
    meas tran decided find v(q) at=265n
    if decided < -0.5
      set failed = 1
    end
    if decided > v(vdd)[0] / 2
      set high = $middle
    else
      set low = $middle
    end
    let steps = $steps + 1
    set steps = "$&steps"
  end
  let threshold = ($low + $high) / 2 * 1e3
  if $first < 0
    set after_low = "$&threshold"
  else
    set after_high = "$&threshold"
  end
end

* the last step's waveforms, for the plot
wrdata comparator_offset.dat v(ck) v(q) v(gsp) v(gsn) v(grp) v(grn)

if $failed = 0
  let offset = ($after_low + $after_high) / 2
  let hysteresis = $after_high - $after_low
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "no offset: a decision was not read, or the ends -80 mV and +80 mV did not read low and high"
end
.endc

.end
