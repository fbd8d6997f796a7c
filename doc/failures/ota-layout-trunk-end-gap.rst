OTA trunks meeting end to end
=============================

The trunk placement of `layout/kunar_ota1.py` let two met3 trunks share an x
position where their spans were at least 0.5 um apart, which counted only the
0.25 um that each wire is drawn past its end. One trial placement of
kunar_ota3 put the VCAS trunk, ending at y = 54.92 um, and the CMC trunk,
starting at y = 55.42 um, at x = 14.83 um and 14.80 um, so the two wires
touched. `signoff extract` reported the mismatch (port CMC joined to the
VCAS devices, one net short in the layout).

Trunks at one x now keep their spans 0.8 um apart, the two wire ends plus the
0.3 um met3 spacing. The placement of kunar_ota1 is unchanged by the rule
(its GDS compares equal polygon for polygon), and kunar_ota2 and kunar_ota3
match their schematics at commit c58bfeb.
