* stage_gain_control.inc   residues of the stage gain benches

* The deck runs the transient and defines, ahead of this block: vind and
* residue (differential), amplify (the phase that ends the stage's amplify),
* dh and dl (its decisions), vrefd (VREFP - VREFN), period, and shift, the
* sampling edge of sample n being at n*period + shift.

.control

* Reference at the end of sample 9
let edge = 9*period + shift
unlet finish
meas tran finish when amplify=0.9 fall=1 td=$&edge
unlet value
meas tran value find vrefd at=$&finish
echo "vref = $&value" > residues.txt

* Samples 9 to 16: the input 1 ns ahead of the sampling edge, the decisions
* 50 ns after it, the residue at the end of amplify and 60, 70 and 80 ns
* after the edge. A failed measure leaves its line without a number.
* The end is read 1 ns ahead of the early phase's fall, because the next
* stage's top-plate switch and comparators kick the residue by up to 1 mV
* within 0.1 ns of that edge, and a read there depends on the time step.
let sample = 9
while sample <= 16
  let edge = sample*period + shift
  let before = edge - 1n
  let decided = edge + 50n
  unlet value
  meas tran value find vind at=$&before
  echo "vin$&sample = $&value" >> residues.txt
  unlet value
  meas tran value find dh at=$&decided
  echo "dh$&sample = $&value" >> residues.txt
  unlet value
  meas tran value find dl at=$&decided
  echo "dl$&sample = $&value" >> residues.txt
  unlet finish
  meas tran finish when amplify=0.9 fall=1 td=$&decided
  unlet held
  let held = finish - 1n
  unlet value
  meas tran value find residue at=$&held
  echo "r$&sample = $&value" >> residues.txt
  let partway = edge + 60n
  unlet value
  meas tran value find residue at=$&partway
  echo "r60_$&sample = $&value" >> residues.txt
  let partway = edge + 70n
  unlet value
  meas tran value find residue at=$&partway
  echo "r70_$&sample = $&value" >> residues.txt
  let partway = edge + 80n
  unlet value
  meas tran value find residue at=$&partway
  echo "r80_$&sample = $&value" >> residues.txt
  let sample = sample + 1
end
.endc
