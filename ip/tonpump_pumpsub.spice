* tonpump_pumpsub: the pump diodes' vertical PNPs (design review, R3). Never drawn.
* Each diode-connected lv PMOS of the pump has its p+ source in an n-well tied to its downstream node; that p+
* over the n-well over the p-substrate is the kit's pnpMPA (beta ~1.1). The MOS model returns all the source-well
* junction current to the well (pumped charge); here about half of it goes to VSS as in silicon, so idd, the
* 2 uA row, wake-up and efficiency see the loss. Neither the MOS model nor extraction gives these devices.
* Emitter = the diode's source (upstream node), base = its well (downstream node), collector = VSS.
.subckt tonpump_pumpsub VDD N1 N2 N3 N4 N5 VOUT VSS
* area = the source diffusion of a 3 um diode by the MOS model's own formula (ng = 1, z1 = 0.34 um):
* as = w z1 = 3 um x 0.34 um = 1.02 pm2, ps = 2 (w + z1) = 6.68 um
XQ0 VSS N1 VDD pnpMPA a=1.02p p=6.68u
XQ1 VSS N2 N1 pnpMPA a=1.02p p=6.68u
XQ2 VSS N3 N2 pnpMPA a=1.02p p=6.68u
XQ3 VSS N4 N3 pnpMPA a=1.02p p=6.68u
XQ4 VSS N5 N4 pnpMPA a=1.02p p=6.68u
XQ5 VSS VOUT N5 pnpMPA a=1.02p p=6.68u
.ends tonpump_pumpsub
