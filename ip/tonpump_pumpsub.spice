* tonpump_pumpsub: the pump diodes' vertical PNPs (design review R3), one instance a bank; never drawn
* The MOS model returns the source-well junction current to the well; the kit's pnpMPA sends about half of it to
* VSS, as in silicon. Emitter: the p+ source; base: its n-well; collector: VSS.
.subckt tonpump_pumpsub VDD N1 N2 N3 N4 N5 VOUT VSS
* emitter: a 12 um diode's drawn source, 12 um x 0.34 um (a = 4.08 pm2, p = 24.68 um)
XQ0 VSS N1 VDD pnpMPA a=4.08p p=24.68u
XQ1 VSS N2 N1 pnpMPA a=4.08p p=24.68u
XQ2 VSS N3 N2 pnpMPA a=4.08p p=24.68u
XQ3 VSS N4 N3 pnpMPA a=4.08p p=24.68u
XQ4 VSS N5 N4 pnpMPA a=4.08p p=24.68u
XQ5 VSS VOUT N5 pnpMPA a=4.08p p=24.68u
.ends tonpump_pumpsub
