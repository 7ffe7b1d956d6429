# bgr_qarray: the band-gap's 3x3 bipolar array

## 1 Design

The cell holds nine kit PNP units (sky130_fd_pr__pnp_05v5_W0p68L0p68, Magic's fixed-layout cell placed by Magic's
own generator) at 3.72 um pitch. The unit Q1 sits in the centre and the eight units of Q2 around it. Base, collector
and the p-tap guard ring are VSS. `waskel::bjt_array` draws the array into cell `waskel_bjt_array_q`, and the top
cell is `bgr_qarray`.

## 2 Ports

The ports are labelled on metal in the top cell, as listed below.

| port | net | layer |
|------|-----|-------|
| E1   | unit emitter (centre) | metal2, above the ring |
| E8   | eight-unit emitter | metal2, below the ring |
| VSS  | base, collector, guard ring | metal1 ring |

## 3 Sign-off

The results below are from `signoff run signoff/bgr_sky130.toml` (2026-12-19, commit 8bcf643). Its verdict was
SIGNOFF OPEN, because the band-gap rows and three faults are pending.

| item | result |
|------|--------|
| drc (Magic full rules and the kit's KLayout deck) | no violation |
| lvs | 2 devices (Q1 m=1, Q2 m=8) and 3 ports match, port order E1 E8 VSS |
| pex | 7.49 fF of wiring |
| bgr_qarray.area_um2 | 198.88 um2 (13.83 um x 14.38 um) |
| fault emitters_shorted | caught by lvs, E1 and E8 shorted |
| fault guard_ring_missing | caught by `make check-layout`, ring not closed |

## 4 Delta-VBE

The delta-VBE after extraction at every corner is in the report bgr_qarray delta-VBE, section 2 (`make
characterise`). At tt 27 C it is 56.70 mV at 1 uA a side. The hand value nf k T / q ln 8 with the kit's nf = 1.028
is 55.29 mV, 2.5% lower, and the rest is the base current (ne = 1.64).
