# Offset sigma of the extracted sense amplifier

The mirrored `sense_amp` of commit 141af54, with the pair at two fingers of 2.0 x 0.13 um a side, spreads more on its extraction than on its schematic. At ff over the rows' 40 samples the offset bench gives a sigma of 6.42 mV on the schematic and 9.17 mV on `build/extracted/sense_amp.spice`. We traced that factor by changing one thing at a time with the draw held fixed. The results down to the notes for the redraw are of that drawing. The last section repeats the main runs on the sense amplifier drawn one column pitch wide.

## Cause

The extra spread is the input pair's current-factor mismatch, which the extracted wiring brings out. Split into its parts, the pair's threshold mismatch gives 4.15 mV on the schematic and 4.47 mV on the extraction. Its mismatch of length, width and current factor gives 1.64 mV on the schematic and 7.10 mV on the extraction. The kit draws a length error of 2 nm on every finger, whatever its area, which is 1.5 % of a 0.13 um finger, so wider fingers do nothing for this part.

A current mismatch turns into offset in proportion to the pair's overdrive, and the extracted pair has more of it. On the extraction ISO runs beside each held gate with 1.45 fF, and when ISO falls it pulls the gates to -0.063 V, against 0.120 V on the schematic. Putting the gate-to-ISO couplings to VSS alone brings the extracted sigma from 9.29 to 7.25 mV and the pair's share from 8.30 to 6.22 mV. Adding only those two couplings to the schematic raises its sigma from 6.76 to 19.60 mV, with the gates held at -0.255 V. The latch nodes' capacitance makes up the remainder of the difference, since the schematic with the extracted capacitance of XR, XF, INR and INF lumped to VSS gives 7.80 mV.

The extraction does not change how the kit scales the mismatch. Each of the 30 extracted devices matches one schematic device with the same w, l, one finger and m = 1, and the kit's mismatch depends on w, l and m alone. Only the pair's shared TAIL diffusion (0.38 um2 against the kit's 0.68 um2) and the dummies get other areas. With the same draw, the schematic with its own areas written out gives 6.79 mV and with the extracted areas 6.76 mV.

## Method

`netlists.py` writes the variants from the schematic and the extraction into `build/offset_sigma/netlists/`. `run_offset.py` runs `benches/offset.sp` on a variant with the same model sections, seeds and parameters as `signoff sim`, three ngspice runs at a time and one thread each. On the extraction with seeds 1 to 40 it gives the same 40 offsets as signoff. The sigma is the sample standard deviation, as in signoff's 3sigma rows.

The kit draws a device's mismatch from its place in the netlist and from the branch of its card that it takes, and a device with its areas given takes a different branch from one without. So signoff's seed 7 gives a schematic device and its extracted twin different draws, since Magic writes the devices in another order with their areas. We write every variant's devices in the schematic's order, and a family shares a draw only if its devices all have their areas given, or all lack them. `draws.py` prints each device's drawn threshold shift for one seed and confirms this. The kit's switch `mm_ok=0` turns a device's mismatch off but also shifts the draws of the devices after it, so the runs with one group only share a draw with each other, not with the full runs.

`split_models.py` writes `build/offset_sigma/pair_split.lib`, the kit's `sg13_lv_pmos` with only its threshold mismatch (`sg13_lv_pmos_vt`) or only its length, width and current-factor mismatch (`sg13_lv_pmos_beta`), and puts one of them on the four pair fingers. It and `run_offset.py` take the kit from `$PDK_ROOT`, or from `/opt/pdk` when that is not set.

The scripts run from the root of the clone after `make layouts netlists extracted`, with `init = ["set num_threads=1"]` under `[spice]` in `signoff/array8x8.toml`.

    benches/studies/offset_sigma/experiments.sh VARIANT ...
    benches/studies/offset_sigma/levels.sh
    benches/studies/offset_sigma/iso.sh
    benches/studies/offset_sigma/split.sh
    python3 benches/studies/offset_sigma/compare.py build/offset_sigma/runs/A.ff.1 build/offset_sigma/runs/B.ff.1
    python3 benches/studies/offset_sigma/held.py build/offset_sigma/runs/A.ff.1 ...

## Results

All runs are at ff (1.32 V, -40 °C) with the inputs at 0.2 V unless a level is given, over seeds 1 to 40. The held level is the mean of `inr_before`, the gate of the RBL side 50 ps after ISO has fallen.

### Baselines

| Experiment | Command | Sigma (mV) | Mean (mV) |
|---|---|---|---|
| schematic, signoff | `signoff sim signoff/array8x8.toml offset --corner ff --samples 40 -j 3 --at cm=0.2 --at temp=-40 --schematic` | 6.42 | -0.66 |
| extraction, signoff | `signoff sim signoff/array8x8.toml offset --corner ff --samples 40 -j 3 --at cm=0.2` | 9.17 | -2.07 |
| schematic | `experiments.sh schematic` | 6.42 | -0.66 |
| extraction in the schematic's order, without areas, schematic's draw | `experiments.sh extracted_kit` | 8.04 | -2.34 |

### Geometry and wiring, one draw

Every variant here has its devices' areas given, so all share one draw.

| Experiment | Command | Held level (V) | Sigma (mV) | Mean (mV) |
|---|---|---|---|---|
| schematic with the kit's areas written out | `experiments.sh schematic_areas` | | 6.79 | 0.12 |
| extracted devices and areas, no wiring | `experiments.sh devices_only` | 0.120 | 6.76 | 0.18 |
| extracted resistances only | `experiments.sh r_only` | | 6.76 | 0.18 |
| extracted capacitances only, each net joined | `experiments.sh c_only` | | 9.41 | -1.54 |
| whole extraction | `experiments.sh extracted_ordered` | -0.063 | 9.29 | -0.98 |
| couplings between signal nets removed | `experiments.sh no_coupling` | 0.139 | 7.18 | 4.22 |
| couplings between signal nets put to VSS at both ends | `experiments.sh coupling_grounded` | 0.173 | 7.62 | -0.21 |
| XR, XF, INR, INF totals lumped to VSS, no other wiring | `experiments.sh lumped_four` | 0.172 | 7.80 | -0.29 |
| every net's total lumped to VSS | `experiments.sh lumped_all` | | 7.70 | -0.35 |
| XR to XF (2.86 fF) put to VSS | `experiments.sh ground_node_node` | | 9.24 | -1.00 |
| held gates to latch nodes (1.13 fF a side) put to VSS | `experiments.sh ground_gate_node` | -0.058 | 10.70 | 3.30 |
| held gates to ISO (1.45 fF a side) put to VSS | `experiments.sh ground_gate_iso` | 0.164 | 7.25 | -2.50 |
| held gates to bitlines put to VSS | `experiments.sh ground_gate_bitline` | | 9.09 | -1.15 |
| INR to INF (0.73 fF) put to VSS | `experiments.sh ground_gate_gate` | | 9.50 | -0.96 |
| latch nodes to TAIL (3.33 fF a side) put to VSS | `experiments.sh ground_node_tail` | | 9.16 | -0.96 |
| schematic nets with only the gates' couplings to ISO | `levels.sh` (iso_coupled) | -0.255 | 19.60 | 2.99 |
| schematic nets with the four lumped totals and the couplings to ISO | `levels.sh` (lumped_four_iso) | -0.047 | 11.52 | 1.87 |
| extracted devices, inputs at 0.02 V | `levels.sh` (devices_only) | -0.049 | 7.18 | 0.14 |
| whole extraction, inputs at 0.38 V | `levels.sh` (extracted_ordered) | 0.101 | 7.93 | -1.15 |

The sample-by-sample comparison (`compare.py`) of the extraction against the extracted devices alone gives a correlation of 0.81 and a slope of 1.11, with 5.5 mV left over. So the extraction does not scale the schematic's offset. It adds a part of its own.

### Mismatch on one group only

The groups are the pair (PAIR_RA, PAIR_RB, PAIR_FA, PAIR_FB), the load (LOAD_R, LOAD_F), the reset (RESET_R, RESET_F), the isolation devices (ISO_R, ISO_F), the tail with its enable inverter (TAIL, SAE_P, SAE_N) and the latch with the dummies (BUF, OUT, OUTN, DUMMY). The command is `experiments.sh VARIANT.GROUP`, or `iso.sh` and `split.sh` for the last two columns. An entry of 0.00 means that every sample landed in the same step of the bisection (0.78 mV).

| Group | Extracted devices (mV) | Whole extraction (mV) | Gates to ISO put to VSS (mV) | Schematic nets with couplings to ISO (mV) |
|---|---|---|---|---|
| pair | 4.46 | 8.30 | 6.22 | 14.25 |
| pair, threshold only | 4.15 | 4.47 | | |
| pair, length, width and current factor only | 1.64 | 7.10 | | |
| load | 4.95 | 4.78 | | |
| reset | 0.40 | 0.00 | | |
| isolation | 2.36 | 3.07 | | 14.11 |
| tail | 0.39 | 0.00 | | |
| latch | 0.40 | 3.20 | 0.78 | |

The held level alone explains only part of the pair's share. With the inputs at 0.02 V on the extracted devices it is 4.94 mV, and with the inputs at 0.38 V on the whole extraction it is 7.27 mV (`levels.sh`). At the same held level the kick from ISO costs more than lower inputs do, 11.52 mV in the lumped run with the couplings to ISO against 7.18 mV on the extracted devices with the inputs at 0.02 V. We have not separated why. After the kick each held gate sits below its bitline, so the isolation device has about 0.05 V of gate drive with 0.25 V across it, while with the inputs moved it has none. How much that device's mismatch can then matter shows in the isolation-only run on the schematic nets with the couplings to ISO, 14.11 mV.

The held difference after ISO (`held.py`) spreads by 0.41 mV in the extraction's pair-only run, so the pair's extra share arises while the latch decides, not at the sample. The isolation devices' share is the sample itself, and there the held difference and the offset agree with a correlation of -1.00.

### A second draw

`second_draw.sh` repeats the main comparisons on seeds 41 to 80.

| Experiment | Sigma, seeds 1 to 40 (mV) | Sigma, seeds 41 to 80 (mV) | Mean, seeds 41 to 80 (mV) |
|---|---|---|---|
| extracted devices, no wiring | 6.76 | 7.18 | -0.98 |
| whole extraction | 9.29 | 8.64 | -3.20 |
| held gates to ISO put to VSS | 7.25 | 6.47 | -3.07 |
| pair only, length, width and current factor, extracted devices | 1.64 | 1.54 | 0.14 |
| pair only, length, width and current factor, whole extraction | 7.10 | 6.22 | -0.53 |

## For the redraw

1. Keep ISO away from INR and INF. A supply track between them, or ISO on a layer that does not run beside the held gates, removes most of the 1.45 fF a side that sets the gates below VSS. In this study that alone brings the extracted sigma from 9.29 to 7.25 mV.
2. Keep XR and XF short. The 13.5 fF on each latch node, with no coupling at all, raises the sigma from 6.76 to 7.80 mV and makes any drop of the held level cost more.
3. The pair's length error does not shrink with wider fingers. A longer pair or more fingers a side would reduce it, which the sizing has to weigh against the load on RBL. We did not simulate that here.
4. The gate-to-node coupling of 1.13 fF a side lowers the spread (10.70 mV without it), so a redraw that removes it should check the offset again.

## The drawing at the column pitch

The sense amplifier is now drawn one column pitch wide (`doc/sense_amp_layout.rst`). We ran on commit cb0242b, where the cell is as commit 614ca4c drew it. ISO couples 0.019 fF onto each held gate, each held gate couples 0.04 fF onto its latch node, and XR and XF carry 11.0 fF each. These runs are the check that the fourth note for the redraw asks for. `netlists.py` reads this extraction as it read the first one and pairs the 30 devices in the same way. `draws.py` prints one draw for seed 7 on `schematic_areas`, `devices_only` and `extracted_ordered`. Given the first drawing's schematic and extraction, built at commit 141af54, with `--schematic` and `--extracted`, `extracted_ordered` still gives that drawing's 9.29 mV. On commit a2f6579, whose extraction of the cell differs from ours by less than 0.02 fF on any net, `extracted_ordered` gives the same sigma on seeds 1 to 40 and 6.46 mV on seeds 41 to 80.

Signoff's run on the new extraction gives 6.82 mV at ff over seeds 1 to 40, and `run_offset.py` on `build/extracted/sense_amp.spice` gives the same 40 offsets. Set against the schematic's signoff run in the baselines above, that compares two draws, so the tables here keep the draw fixed. The runs on seeds 41 to 80 use `run_offset.py` with `--first 41`.

    benches/studies/offset_sigma/experiments.sh schematic_areas devices_only extracted_ordered r_only c_only no_coupling coupling_grounded lumped_four
    benches/studies/offset_sigma/experiments.sh devices_only.pair extracted_ordered.pair c_only.pair lumped_four.pair devices_only.load extracted_ordered.load devices_only.iso extracted_ordered.iso devices_only.latch extracted_ordered.latch
    benches/studies/offset_sigma/split.sh
    python3 benches/studies/offset_sigma/run_offset.py build/offset_sigma/netlists/VARIANT.spice --first 41
    python3 benches/studies/offset_sigma/run_offset.py build/extracted/sense_amp.spice --name extracted

### One draw

The devices and their areas are those of the first drawing, so the first two rows on seeds 1 to 40 repeat its figures.

| Experiment | Command | Held level (V) | Sigma, seeds 1 to 40 (mV) | Mean, seeds 1 to 40 (mV) | Sigma, seeds 41 to 80 (mV) | Mean, seeds 41 to 80 (mV) |
|---|---|---|---|---|---|---|
| schematic with the kit's areas written out | `experiments.sh schematic_areas` | 0.122 | 6.79 | 0.12 | 7.05 | -0.82 |
| extracted devices and areas, no wiring | `experiments.sh devices_only` | 0.120 | 6.76 | 0.18 | 7.18 | -0.98 |
| whole extraction | `experiments.sh extracted_ordered` | 0.153 | 7.95 | -0.04 | 6.45 | -0.08 |

On the same draw the whole extraction spreads 1.17 times as much as the schematic on seeds 1 to 40 and 0.91 times as much on seeds 41 to 80, where the first drawing gave 1.37. Over all 80 samples the three sigmas are 6.89, 6.95 and 7.19 mV, a ratio of 1.04. A sigma over 40 samples is known only to about 11 %, so on this drawing the extraction and the schematic agree as far as these runs can tell.

The held gates no longer fall below VSS. Any capacitance on them takes up part of the charge that ISO pulls off as it falls, so they hold higher with the wiring than without it. The extraction still adds a part of its own. Against the extracted devices alone, `compare.py` gives a correlation of 0.89 and a slope of 1.04 with 3.66 mV left over on seeds 1 to 40, and 0.84 and 0.76 with 3.46 mV on seeds 41 to 80.

### Wiring, seeds 1 to 40

| Experiment | Command | Held level (V) | Sigma (mV) | Mean (mV) |
|---|---|---|---|---|
| extracted resistances only | `experiments.sh r_only` | 0.120 | 6.76 | 0.18 |
| extracted capacitances only, each net joined | `experiments.sh c_only` | 0.153 | 7.85 | -0.14 |
| couplings between signal nets removed | `experiments.sh no_coupling` | 0.155 | 7.60 | 0.04 |
| couplings between signal nets put to VSS at both ends | `experiments.sh coupling_grounded` | 0.158 | 7.58 | 0.20 |
| XR, XF, INR, INF totals lumped to VSS, no other wiring | `experiments.sh lumped_four` | 0.156 | 7.69 | 0.20 |

The resistances change nothing. The capacitance gives nearly all of the rise, with the couplings between signal nets kept, removed or grounded, and the four nets' totals alone give most of it.

### Mismatch on one group only

| Group | Extracted devices, seeds 1 to 40 (mV) | Whole extraction, seeds 1 to 40 (mV) | Extracted devices, seeds 41 to 80 (mV) | Whole extraction, seeds 41 to 80 (mV) |
|---|---|---|---|---|
| pair | 4.46 | 6.82 | 6.78 | 8.58 |
| pair, threshold only | 4.15 | 4.10 | 4.49 | 4.39 |
| pair, length, width and current factor only | 1.64 | 5.45 | 1.54 | 4.79 |
| load | 4.95 | 3.99 | 4.57 | 3.77 |
| isolation | 2.36 | 1.09 | 2.28 | 1.14 |
| latch | 0.40 | 1.18 | 0.40 | 1.22 |

The pair's threshold mismatch spreads the same with and without the wiring. Its current-factor mismatch is still brought out, 3.3 and 3.1 times its spread on the devices alone, and now by the latch nodes' load rather than by ISO's coupling. With mismatch on the pair only, the capacitances alone give 6.85 mV and the four lumped totals 6.92 mV on seeds 1 to 40, as much as the whole extraction. The load's and the isolation devices' shares fall with the wiring, and that keeps the totals close. We have not separated why they fall. The split cards draw fewer numbers than the kit's own card, so the two parts and the full pair are three different draws and need not add up. On seeds 41 to 80 they do not.
