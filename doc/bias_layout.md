# Drawn bias

The bias mirrors (`malor_bias`) are drawn by `layout/malor_bias.tcl`, a Magic script that places the kit's device generators and wires them with straight metal. `make layout` writes `build/layout/malor_bias.mag`, its generated device cells and a GDS, and `make layout-png` draws `doc/malor_bias_layout.png` from that GDS. The layout is never committed.

![Layout of malor_bias](malor_bias_layout.png)

## Floorplan

The block is about 40 um wide and 32 um tall, 1288 um^2 as the sign-off measures it. Both mirrors are drawn from equal fingers, so every output copies its diode by a whole number of fingers.

- The NMOS mirror on iref is one row of nine separate fingers of W = 2 um and L = 1 um at a 2 um pitch, in the order B P R B B B R P B (B for xnb on vbp, P for xnp on pref, R for the diode xnref). Both outputs are interleaved with the diode and share its centroid. The two xnp fingers are 1.95 um wide, which keeps the 3% trim of the pref current, and sit 25 nm higher so that their gate contacts line up with the others.
- The PMOS mirror on pref is one device of 18 fingers of W = 5 um and L = 1 um in its own guard ring. The sources on the even stripes go to vdd, and the nine drain stripes are shared between the outputs in the order C S R C O C R S C (C for xpc on vbc, S for xps on vbs, O for xpo on vbo, R for the diode xpref), again symmetric about the centre.
- The line diodes xns (vbs), xno (vbo) and xnc (vbc) sit to the right of the NMOS row, and xrc stands at the right edge with its lower end on cs and its upper end returned to vss. The vbp diode xpb sits left of the PMOS mirror in its own guard ring.
- The two 0.5 pF MIMs (xdecp left, xdecc right) sit above the mirrors. Each bottom plate is met on metal3 by its riser, and each top plate by a metal4 strap from a via3 1.5 um below the MIM, clear of capm.11.
- Metal2 buses run across each mirror, one a net, and metal3 risers join them between the rows. Substrate tap strips above and below the NMOS row are tied to vss, and both guard rings to vdd.

The schematic counts the drawn fingers with nf (xnref, xnp and xnb with 2, 2 and 5, xpref, xps, xpo and xpc with 4, 4, 2 and 8), and its junction areas are those of the drawn stripes. No dummy device is drawn.

## Pins

The pins are labelled on metal in the top cell, in the schematic's order.

| pin | layer | place |
|---|---|---|
| `iref` | metal1 | gate bar over the NMOS row |
| `vbp` | metal2 | bus across the NMOS row, left end |
| `vbc`, `vbs`, `vbo` | metal2 | buses across the PMOS mirror, extended right to their diodes |
| `vdd` | metal2 | source bus across the PMOS mirror |
| `vss` | metal2 | source bus across the NMOS row |

## Checks

`signoff/malor_bias.toml` (kind analog) judges the bias alone at tt, ss_cold and ff_cold. Its testbench (`benches/bias_op.sp`) feeds the bias from the fixture's 20 uA reference with 1 MOhm across it, with every other block as its load, and reads the Vds of the input fingers of both TIAs in both ranges at the operating point. The cascode copies xnc at its current density, so that Vds is set by the drop of xrc. The front end keeps it at 0.2 V or more against a finger Vdsat of 0.07 to 0.13 V, so the row asks for 0.2 V. It binds at low resistance (ff_cold) and, among the slow corners, at ss_cold.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 21 devices (34 before parallel fingers are merged) and 7 ports match |
| wiring capacitance | 146 fF |
| `input_vds` | 0.322 V at tt, 0.346 V at ss_cold, 0.280 V at ff_cold (at least 0.2) |

These figures come from `signoff run signoff/malor_bias.toml` on the extracted layout (capacitance only). In `signoff sim` on the same layout the other two corners read 0.373 V (ss_hot) and 0.286 V (ff_hot), and the crossings of the ranges read 0.354 V (ss, -40 C, 1.89 V), 0.284 V (ff, 85 C, 1.71 V), 0.358 V (typical transistors, high passives) and 0.283 V (typical transistors, low passives).

## Extracted against schematic

`signoff/malor.toml` gives the bias its `layout` key, so every testbench now simulates it extracted. Drawing equal fingers moved the line currents, because the single devices of the former schematic did not copy their diodes exactly. The vbp line fell from 55.2 to 51.6 uA and the vbo line from 10.3 to 10.0 uA at tt. The TIA loads copy vbp, so power falls by about 5%, and the offset loop's corner falls by 4 to 7% with its OTA's tail current.

The table compares the front end with the former bias schematic (before) and with the extracted bias (after), the core extracted in both. The buffer and the offset loop stay schematic. Runs: `signoff sim signoff/malor.toml ac noise op startup margins eye step` at tt, ss_cold and ff_hot, and `ac op step dcstep` at ss_hot and ff_cold for the extracted bias.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| `tz_hi_dbohm` | 73.63 | 73.63 | 74.42 | 74.42 | 72.45 | 72.45 |
| `bw_hi_mhz` | 566.6 | 569.7 | 484.2 | 489.0 | 640.4 | 642.3 |
| `tz_lo_dbohm` | 57.85 | 57.81 | 60.02 | 59.82 | 56.39 | 56.37 |
| `bw_lo_mhz` | 1300 | 1292 | 1241 | 1216 | 1402 | 1398 |
| `hp_hi_khz` | 114.2 | 109.8 | 160.9 | 151.0 | 89.4 | 86.8 |
| `hp_lo_khz` | 47.2 | 45.6 | 81.5 | 76.0 | 34.1 | 33.2 |
| `noise_hi_na` | 71.37 | 71.26 | 64.08 | 63.98 | 79.08 | 78.93 |
| `eye_hi_pct` | 99.59 | 99.59 | 98.45 | 98.57 | 98.89 | 98.88 |
| `eye_lo_pct` | 99.75 | 99.80 | 97.38 | 97.48 | 99.31 | 99.30 |
| `overshoot_pct` (largest) | 4.79 | 5.16 | 6.02 | 6.26 | 5.75 | 5.99 |
| `power_mw` (largest) | 7.513 | 7.124 | 6.696 | 6.178 | 8.401 | 8.122 |
| `out_cm_v` (least) | 1.3285 | 1.3284 | 1.3246 | 1.3245 | 1.3329 | 1.3327 |
| `cs_margin_zero_v` | 0.2553 | 0.2559 | 0.1707 | 0.1737 | 0.3351 | 0.3352 |
| `follower_ua` (least) | 302.6 | 301.8 | 267.8 | 265.4 | 330.7 | 331.6 |
| `startup_settled_us` (largest) | 9.72 | 9.71 | 15.64 | 16.10 | 16.21 | 16.67 |
| `pm_main_lo_deg` | 58.09 | 57.80 | 56.48 | 56.54 | 58.20 | 57.90 |
| `pm_replica_lo_deg` | 57.84 | 57.54 | 55.76 | 55.84 | 58.20 | 57.90 |
| `pm_offset_hi_deg` | 86.67 | 86.14 | 87.02 | 86.07 | 85.09 | 84.78 |
| `pm_servo_hi_deg` | 71.86 | 72.15 | 64.09 | 64.51 | 79.99 | 80.17 |

At ss_hot the extracted bias gives a high-range bandwidth of 435.5 MHz and a recovery of 19.03 us from the high to the low range, against 431 MHz and 18.87 us in the last full sign-off that the datasheet records. The recovery stays inside the 25.6 us hold-off of the automatic range mode. At ff_cold the high-range transimpedance reads 72.09 dBohm (72.1 in the datasheet). Every row that was met stays met.
