* tonpump_park: the park switch, the divider feed switch and their level shifter.
* PARK = 1 (power-down): MPARK pulls VOUT to VDD and MFEED opens the divider string at its top, so STRTOP and
* every lv device behind it fall to 0 V. PARK = 0: MPARK off, MFEED feeds the string from VOUT.
* Both switches are sg13_hv_pmos with their n-wells on VOUT, the highest node in every mode (VOUT >= VDD).
* The shifter is supplied from VOUT: hv NMOS pull-downs MN1 (gate PARK) and MN2 (gate PARKB, from an lv inverter
* at VDD) against the cross-coupled hv PMOS loads MP1, MP2. PG = park gate (0 when PARK = 1, VOUT when PARK = 0),
* FG = feed gate, its complement. No lv device sees VOUT: the inverter's nodes swing 0..VDD and only drive gates.
* Worst flip (design review R7): VOUT = 2.35 V, VDD = 1.08 V, ss 0 C: MN1 at Vgs = 1.08 V must overpower MP1 at
* |Vgs| = 2.35 V. hv devices there: nmos 27 uA a um (L = 0.45 um, Vgs 1.08 V), pmos 108 uA a um (L = 0.4 um,
* |Vgs| 2.35 V). The loads are long and narrow and the pull-downs wide, for a ratio of about 10.
.subckt tonpump_park PARK VOUT STRTOP VDD VSS

* park switch: 10 mV at 1 uA needs <= 10 kOhm at |Vgs| = VDD = 1.08 V (ss); 16 um gives ~1 kOhm there, for a
* time constant of ~0.2 us on 100 pF (park-on within ~1 us) with margin over temperature and corner
* drawn as two 8 um fingers, VDD on their shared middle strip: 3.04 um2 of p+ on VDD in the well, not 5.44 (R10)
XMPARK VDD PG VOUT VOUT sg13_hv_pmos w=16u l=0.4u
* divider feed: <= 5 kOhm at |Vgs| = 1.5 V (code 1.5 V, ss) for a 0.63 uA string (3 mV drop, 0.1 % of the tap)
XMFEED STRTOP FG VOUT VOUT sg13_hv_pmos w=4u l=0.4u

* shifter loads: 0.3 um minimum width, 1.5 um long: ~1/4 of a short device's current a um, weak against MN1, MN2
XMP1 PG FG VOUT VOUT sg13_hv_pmos w=0.3u l=1.5u
XMP2 FG PG VOUT VOUT sg13_hv_pmos w=0.3u l=1.5u
* shifter pull-downs: 2 um at minimum hv length, ~50 uA at Vgs = 1.08 V (ss) against ~5 uA of a load
XMN1 PG PARK VSS VSS sg13_hv_nmos w=2u l=0.45u
XMN2 FG PARKB VSS VSS sg13_hv_nmos w=2u l=0.45u

* lv inverter at VDD for PARKB: it drives one hv gate (~10 fF); 0.2 um long to cut its leakage at fast
XMI1 PARKB PARK VDD VDD sg13_lv_pmos w=0.5u l=0.2u
XMI2 PARKB PARK VSS VSS sg13_lv_nmos w=0.3u l=0.2u

.ends tonpump_park
