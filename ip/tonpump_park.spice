* tonpump_park: park switch, divider feed and their level shifter on VOUT
* PARK = 1: MPARK pulls VOUT to VDD, MFEED opens the string at its top. hv PMOS, n-wells on VOUT (the highest
* node in every mode); the shifter runs from VOUT, and no lv device sees it.
* Every hv device whose gate or drain reaches VOUT is at the SG13G2 Process Specification's qualified drawn
* length for its 3.3 V rating (sections 2.4, 2.5): 0.5 um for the PMOS, 0.6 um for the NMOS.
* Worst flip (R7): VOUT 2.35 V, VDD 1.08 V, ss 0 C: MN1 at 1.08 V against MP1 at 2.35 V.
.subckt tonpump_park PARK VOUT STRTOP VDD VSS

* park switch: 0.93 to 1.77 mV at 1 uA, park-on 0.35 to 0.65 us (fast to slow, park bench, extracted)
* drawn as two 8 um fingers, VDD on their shared middle strip: 3.04 um2 of p+ on VDD in the well, not 5.44 (R10)
XMPARK VDD PG VOUT VOUT sg13_hv_pmos w=16u l=0.5u
* divider feed: 1.5 to 2.8 kOhm on, under 2 mV of drop at the string's current
XMFEED STRTOP FG VOUT VOUT sg13_hv_pmos w=5u l=0.5u

* shifter loads: minimum width, long, weak against MN1 and MN2
XMP1 PG FG VOUT VOUT sg13_hv_pmos w=0.3u l=1.5u
XMP2 FG PG VOUT VOUT sg13_hv_pmos w=0.3u l=1.5u
* shifter pull-downs: their drains reach VOUT; flips in 4.5 to 39 ns at VDD 1.08 V (VOUT 1.08 and 2.35 V)
XMN1 PG PARK VSS VSS sg13_hv_nmos w=2.6u l=0.6u
XMN2 FG PARKB VSS VSS sg13_hv_nmos w=2.6u l=0.6u

* PARKB inverter, 0.2 um long for leakage
XMI1 PARKB PARK VDD VDD sg13_lv_pmos w=0.5u l=0.2u
XMI2 PARKB PARK VSS VSS sg13_lv_nmos w=0.3u l=0.2u

.ends tonpump_park
