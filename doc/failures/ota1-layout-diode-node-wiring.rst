OTA1 layout and the common-mode diode nodes
===========================================

The first drawing of kunar_ota1 put every device in rows by type and joined
the rows through met3 trunks at the side of the cell. The split-gate pair
sat two rows below its PMOS diode loads, so the diode nodes DA and DB ran
across whole rows and up a trunk, 26 to 30 fF of wiring each, twice the
capacitance of the diodes' own gates. The first-stage common-mode loop
slowed. In `signoff sim` of ota1_loop at tt and 27 C, with the drawn cell
extracted with capacitance only, the output common-mode phase margin fell
from 68.6 degrees on the schematic to 48.5 degrees. Taking only the wiring
capacitance of DA out of the extracted netlist brought it back to 70.0
degrees.

The diode loads now sit in an n-well island inside the pair's own row,
between the DA and DB halves of the split-gate pair, with their gates
strapped from below so that DA and DB each stay on one short track. Trunks
now run over the rows, near the middle of their terminals, instead of at the
side. In the same runs on the extracted layout the output common-mode phase
margin is 62.5 degrees at tt and 27 C and 56.3 degrees at worst (ff_hot, 27
C), and DA carries about 6 fF of wiring.
