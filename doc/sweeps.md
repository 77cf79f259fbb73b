# tonpump: the long sweeps

The sweeps outside CI, each its own configuration in `sweeps/`. Each section names the run that made its
figures. The drawn blocks (pump, clkdrv, park) are extracted (`make layout`); the others are schematics.

## Crossings (issue 7, part 7)

`signoff run sweeps/crossings.toml --out build/hE/crossings` (`make crossings` writes to build/sweeps/crossings):
SIGNOFF PASS, 14 of 14 rows met, 41 runs one at a time (-j 1) in 20 min.

Corners beyond the three of the lock: ss_hot_lv (ss, 85 C, 1.08 V), ff_hot_lv (ff, 85 C, 1.08 V), ff_cold_hv
(ff, 0 C, 1.32 V), ss_wcs (ss, 0 C, 1.08 V, wcs res, cap and hbt), ff_bcs (ff, 85 C, 1.32 V, bcs), sf_lv and
fs_lv (27 C, 1.08 V, for the comparator and the shifter). typ is the reference. "-": the row is not run there.

| row (unit) | limit | typ | ss_hot_lv | ff_hot_lv | ff_cold_hv | ss_wcs | ff_bcs | sf_lv | fs_lv |
|---|---|---|---|---|---|---|---|---|---|
| clkgen_pattern (errors) | <= 0 | - | 0 | 0 | 0 | 0 | 0 | - | - |
| clkgen_ckc_delay (ns) | 8 to 38 | - | 21.91 | 14.00 | 16.47 | **36.91** | **9.23** | - | - |
| phi_overlap (%) | <= 10 | - | 6.09 | 7.99 | 7.75 | 5.19 | 8.57 | - | - |
| clkdrv_dead (ns) | >= 2 | - | 2.24 | 2.47 | 2.64 | 2.26 | 2.62 | - | - |
| pump_subst_15 (%) | <= 2 | - | 0.878 | 0.072 | 0.029 | 0.009 | 0.772 | - | - |
| pump_subst_22 (%) | <= 2 | - | 0.290 | 0.009 | 0.004 | 0.020 | 0.667 | - | - |
| pump_iout_22 (uA) | >= 3.2 | - | 14.04 | 18.06 | 24.50 | 12.97 | 24.33 | - | - |
| dac_ratio (%) | <= 0.3 | - | 0.003 | 0.005 | 0.011 | 0.015 | 0.041 | - | - |
| comp_decision_rise (ns) | <= 10 | 1.29 | 2.01 | 1.43 | 0.93 | 1.90 | 1.10 | 1.60 | 1.53 |
| comp_decision_fall (ns) | <= 10 | 1.22 | 1.89 | 1.36 | 0.88 | 1.78 | 1.05 | 1.51 | 1.43 |
| comp_offset (mV) | -2 to 2 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| t_park (us) | <= 1 | 0.337 | 0.518 | 0.365 | 0.230 | 0.502 | 0.259 | 0.380 | 0.459 |
| shifter_flip_up, VOUT 1.08 / 2.35 V (ns) | <= 100 | 15.3 / 3.5 | 19.3 / 4.7 | 12.6 / 3.6 | 11.8 / 2.9 | 19.9 / 3.8 | 12.5 / 3.6 | 13.8 / 3.6 | 17.2 / 3.5 |
| shifter_flip_dn, VOUT 1.08 / 2.35 V (ns) | <= 100 | 26.1 / 5.8 | 32.1 / 7.3 | 22.0 / 6.1 | 20.8 / 5.0 | 32.5 / 6.0 | 22.0 / 6.1 | 23.6 / 5.7 | 29.0 / 6.0 |

What failed: nothing. The closest row is the comparator clock's delay, an rhigh RC read by an nmos threshold:
36.9 ns at ss_wcs against 38 (slow nmos, high R, large C, cold), 9.2 ns at ff_bcs against 8. The comparator's
offset is the ramp's 0.1 mV step at every corner (0.04 mV is the first step above zero).
The dac rows ran on the working copy of `ip/tonpump_dac.spice` and `benches/dac.sp` of that hour (helper hC's
change, not committed).

## PD entry (design review R7)

`signoff run sweeps/pdentry.toml --out build/hE/pdentry`: SIGNOFF PASS, 3 of 3 rows met at 9 runs (3 corners x
3 phases), one at a time (-j 1) in 37 min. Whole macro at code 2.2 V, PD rising mid-PHI1
(phase 0), mid-PHI2 (1) and idle (2). Levels after PD are read 2 us after PD rising.

| corner | phase | t_pd (us) | PHI1 / PHI2 at PD (V) | VOUT at PD (V) | t_park (us) | TAP peak (V) | lv peak (V) | STRTOP peak (V) | PHI peak from +100 ns (mV) | PHI1 / PHI2 after (uV) | VOUT after (V) | STRTOP / TAP after (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 16.23 | 1.194 / 0.001 | 2.218 | 0.335 | 0.610 | 0.891 | 2.217 | 0.098 | 1.5 / -7.4 | 1.1992 | 0.269 / 0.072 |
| typ | 1 | 16.28 | 0.001 / 1.196 | 2.218 | 0.346 | 1.088 | 1.088 | 2.219 | 0.060 | -1.8 / 7.8 | 1.1992 | 0.270 / 0.072 |
| typ | 2 | 15.13 | 0.000 / 0.000 | 2.216 | 0.346 | 0.609 | 0.890 | 2.215 | 0.041 | -1.9 / 7.5 | 1.1992 | 0.270 / 0.072 |
| slow | 0 | 15.13 | 1.075 / 0.001 | 2.211 | 0.467 | 0.607 | 0.887 | 2.210 | 0.044 | 0.2 / -2.4 | 1.0787 | 0.143 / 0.039 |
| slow | 1 | 15.18 | 0.001 / 1.076 | 2.211 | **0.473** | 1.035 | 1.035 | 2.210 | 0.000 | -0.7 / 0.0 | 1.0787 | 0.144 / 0.039 |
| slow | 2 | 15.33 | 0.000 / 0.000 | 2.209 | 0.473 | 0.606 | 0.886 | 2.207 | 0.000 | -0.9 / 0.0 | 1.0787 | 0.144 / 0.039 |
| fast | 0 | 15.03 | 1.314 / 0.001 | 2.228 | 0.279 | 0.615 | 0.897 | 2.228 | 0.155 | 2.6 / -10.9 | 1.3194 | 0.348 / 0.092 |
| fast | 1 | 15.08 | 0.001 / 1.316 | 2.229 | 0.289 | 1.152 | **1.152** | 2.233 | **0.233** | -1.2 / 12.4 | 1.3194 | 0.349 / 0.092 |
| fast | 2 | 15.23 | 0.000 / 0.000 | 2.227 | 0.288 | 0.615 | 0.896 | 2.226 | 0.104 | -1.3 / 11.6 | 1.3194 | 0.349 / 0.092 |

Limits: t_park <= 1 us, lv peak <= 1.6 V, PHI peak from 100 ns after PD <= 0.12 V. What failed: nothing.
The lv peak at phase 1 (PD while CLK is high) is TAP and REFF together, for under 1 ns, at the comparator's
reset when RUN falls: the same common-mode step of 0.45 to 0.5 V at every CKC falling edge while regulating
(typ, phase 1 run, 12 to 16 us: up to 1.09 V, back at 0.61 V 5 ns later; TAP - REFF 0.6 and 1.9 mV from then on in
the two cycles read, at 12.0 and 13.0 us).
At the other phases the lv peak is the dac's top tap T0 at its regulating level when PD rises. VOUT 2 us after PD is 0.8 mV under
VDD (the 1 uA load through the park switch). idd_pd is the powerdown deck's (R1), not this sweep's.

## Hand-over (design review R8)

`signoff run sweeps/handover.toml --out build/hE/handover`. Four copies of clkgen, clkdrv and pump pumping every
cycle into a held 2.2 V, each with its park block, dac (code 7) and comparator on one VOUT ramp, 0.8 mV at VOUT a
decision. a, ap: comparator on the undelayed gated clock; b, bp: on clkgen's CKC (R8's fix); ap, bp: 0.5 fF
from PHI1 and from PHI2 to TAP and 1 ohm of ground shared by clkdrv and the comparator. Rows on b and bp,
within +-2 mV at TAP; a and ap printed for the review table.

HANDOVER_TABLE

## Power-up (design review R10)

(filled by the lead)
