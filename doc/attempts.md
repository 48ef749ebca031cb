# Attempts at missed limits

Each attempt at a limit still missed: date, change, figure, run. A row stays
pending until it is met; three recorded attempts with analysis are what lets a
row stand unmet at a release.

## pm_ptat, pm_ctat (>= 55 deg), bench stab, codes c = 45, L = 24 (met after attempt C)
| date | change (top's OTA parameters) | PTAT / CTAT PM, deg | run |
|---|---|---|---|
| 2026-12-24 | 0: OTA1 rzl=450 rdl=60; OTA2 rzl=300 rdl=1500 (block bench sets) | 33.7/47.0 tt, 42.0/44.8 ss_cold, 22.8/48.7 ff_hot | signoff sim stab, schematic |
| 2026-12-24 | b1: OTA1 rzl=900; OTA2 rzl=600 | 74.4/50.3 tt | signoff sim stab --corner tt |
| 2026-12-24 | b2: OTA1 rzl=1500; OTA2 rzl=300 rdl=3000 | 74.2/66.8 tt | signoff sim stab --corner tt |
| 2026-12-24 | b3: OTA1 rdl=300; OTA2 rzl=600 rdl=3000 | 31.8/98.5 tt | signoff sim stab --corner tt |
| 2026-12-24 | A: OTA1 rzl=900; OTA2 rzl=300 rdl=3000 | 74.4/66.7 tt, 84.3/66.0 ss_cold, 58.3/68.8 ff_hot | signoff sim stab, each corner |
| 2026-12-24 | B: OTA1 rzl=750; OTA2 rzl=450 rdl=3000 | 61.5/93.7 tt, 70.7/96.8 ss_cold, 47.0/83.2 ff_hot | signoff sim stab, each corner |
| 2026-12-24 | C (kept): OTA1 rzl=1100; OTA2 rzl=450 rdl=3000 | 88.7/93.7 tt, 98.0/96.8 ss_cold, 72.3/83.2 ff_hot | signoff sim stab, each corner |

