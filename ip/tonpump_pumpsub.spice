* tonpump_pumpsub: the pump diodes' vertical PNPs (design review, R3). Never drawn.
* Each diode-connected lv PMOS of the pump has its p+ source in an n-well tied to its downstream node; that p+
* over the n-well over the p-substrate is the kit's pnpMPA (beta ~1.1). The MOS model returns all the source-well
* junction current to the well (pumped charge); here about half of it goes to VSS as in silicon, so idd, the
* 2 uA row, wake-up and efficiency see the loss. Neither the MOS model nor extraction gives these devices.
* Emitter = the diode's source (upstream node), base = its well (downstream node), collector = VSS.
.subckt tonpump_pumpsub VDD N1 N2 N3 N4 N5 VOUT VSS
* emitter: a 12 um diode's drawn source, 12 um x 0.34 um (a = 4.08 pm2, p = 24.68 um)
XQ0 VSS N1 VDD pnpMPA a=4.08p p=24.68u
XQ1 VSS N2 N1 pnpMPA a=4.08p p=24.68u
XQ2 VSS N3 N2 pnpMPA a=4.08p p=24.68u
XQ3 VSS N4 N3 pnpMPA a=4.08p p=24.68u
XQ4 VSS N5 N4 pnpMPA a=4.08p p=24.68u
XQ5 VSS VOUT N5 pnpMPA a=4.08p p=24.68u
* emitter: MPARK's drain (R10), its VDD strip between two 8 um fingers, 8 um x 0.38 um (a = 3.04 pm2, p = 16.76 um)
XQPARK VSS VOUT VDD pnpMPA a=3.04p p=16.76u
.ends tonpump_pumpsub
