# reiterativesizer

reiterativesizer sizes, draws and proves the integrator amplifier of an extended-counting A/D converter on SKY130. The amplifier is a fully differential folded cascode with a pfet_01v8 input pair, two gain boosters and a switched-capacitor common-mode feedback loop, after the operational amplifier of Rombouts and Weyten ("A versatile Nyquist-rate A/D converter with 16–18 bit performance for sensor readout applications", Section 5). The tool renders its netlist from a design file, simulates it in ngspice, draws it with laygo2 and hands it to the sign-off command.

## Getting started

You need a machine with ngspice 45, Magic, Netgen, KLayout, Python 3.11 and the sky130A process kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command that judges the project's layouts, netlists and benches. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | creates `.venv` and installs the package, sweeps the device tables into `build/tables/` when they are missing, renders a fresh netlist into `build/netlist/`, draws `build/gds/ota_input.gds`, then runs `signoff run signoff/ota.toml` |
| `make test` | creates `.venv` and the device tables if needed and runs the unit tests with pytest |

`make` prints the render and layout steps, then the sign-off report, one line per check group with its items, and ends with the verdict. The sign-off writes `build/signoff/ota/report.json` with every figure, the logs of each tool, and `spec/table.md` and `spec/values.csv` with the specification table.

## The design file

The hand-sized first cut lives in `design/ota_hand.toml`. Every device has a model, a finger width `w` and length `l` in micrometres and a finger count `nf`. The netlist and the layout both read their sizes from this file, so a change of size is made there and nowhere else. After a change, update the committed netlists:

```
make render
```

This writes `netlist/ota.spice` and `netlist/ota_input.spice`, whose first lines name their generator. The sign-off's rebuilt check fails when the committed netlists differ from a fresh render.

The operating conditions of the first cut are:

| quantity | value |
|---|---|
| input common mode | 0.15 V |
| output common mode | 0.5·VDD (`vcm`) |
| tail current | 120 µA |
| folding source current | 135 µA per side, 15 µA of it from `cmc` |
| top source current | 75 µA per side |

The input common mode is 0.15 V rather than 0.3 V, because at ss, -40 °C and 1.62 V a 0.3 V input common mode leaves the tail only 0.145 V (`reiterativesizer op --corner ss_hot --temp -40 --vdd 1.62 --vicm 0.3`, see `doc/design_review.rst`).

Each gain booster is a folded cascode of its own. Booster N holds its output common mode at `vbnc`, which sets the folding nets. Booster P holds its own inputs, the sources of the pfet cascodes, at `vqref`, a fixed drop below `vdd`, because its outputs sit too low for a differential pair to sense them at 1.62 V. A MIM capacitor on each booster output keeps the crossover of the booster's common-mode loop below the pole of its sense diode.

## Commands

| command | what it does |
|---|---|
| `reiterativesizer render [--design FILE] [--out DIR]` | renders the netlists from a design file |
| `reiterativesizer tables [--out DIR] [--workers N]` | sweeps the device tables at every corner |
| `reiterativesizer plots [--tables DIR] [--signoff DIR] [--out DIR]` | draws the table plots, and the loop-gain and swing plots from the benches' run folders |
| `reiterativesizer op --corner NAME [--temp C] [--vdd V] [--vicm V]` | runs the operating point with the output held at 0 V, +0.8 V and -0.8 V differential, and prints VDS minus VDSAT of every stack device and the tail's VSD and current |

`make margins` runs it at the three corners of the specification. The op command flags every stack device with less than 50 mV of margin and a tail that carries less than 95 % of the current that its mirror sets. It exits with 1 when it flags anything, and writes its deck, log and report to `build/op/CORNER/`. The corners are read from `signoff/ota.limits.toml`, and `--temp` and `--vdd` move one corner to a crossing, for example:

```
reiterativesizer op --corner ss_hot --temp -40 --vdd 1.62
```

## Benches

The benches in `benches/` are plain ngspice decks that the sign-off runs at the corners of their rows. Each instantiates the cell that it measures as `xdut` and prints its figures as `name = value`.

| bench | figures |
|---|---|
| `openloop.sp` | `gain_db`, the differential gain at 1 Hz with a DC servo on the input |
| `noise.sp` | `vn_100k_nv` and `vn_10_nv`, the input-referred density in nV/√Hz |
| `supply.sp` | `idd_ua`, the quiescent current from `vdd` |
| `offset.sp` | `vos_mv`, the input offset of one mismatch sample |
| `tail.sp` | `tail_pct`, the current of the drawn input stage's tail against the 120 µA that its bias diode asks |
| `cmfb.sp` | `ocm_err_mv` and `ocm_ripple_mv`, the output common-mode error under running clocks, 40 µs after `cmc` starts 50 mV away from its equilibrium |
| `powerup.sp` | `start_err_mv` and `start_idd_ua`, the output common-mode error and supply current 35 µs after a 5 µs supply ramp with the clocks running |
| `loop.sp` | `pm_deg`, the lower phase margin of the transfer and hold phases, with `pm_transfer_deg`, `pm_hold_deg`, `ugf_transfer_mhz`, `ugf_hold_mhz` and `lower_in_hold` (1 when the hold phase has the lower margin) |
| `cmloop.sp` | the same figures for the common-mode loop through the switched-capacitor CMFB |
| `swing.sp` | `swing_vpp`, the span of differential output around zero over which the incremental gain stays at or above 80 dB, and `gain_edge_db`, the lower of the gains at +0.8 V and -0.8 V |

The loop and cmloop benches place the OTA in the integrator network of the paper's Fig. 1 as static capacitors, once in each phase. In the transfer phase (`phi2` high) C2 = 1 pF runs from each virtual ground to ground and C1 = 2 pF, two unit cells of C2, from each output to the opposite input. In the hold phase (`phi1` high) C2 is switched out. Each output carries 0.5 pF. The loop gain is found by Tian's double injection, a voltage source in series and a current source into the OTA side, in two AC runs whose results are combined as T = (2(AD - BC) - A + D)/(2(BC - AD) + A - D + 1). The loop bench injects in differential mode at the outputs, and the cmloop bench in common mode between the outputs and the sense inputs `cmsp`, `cmsn`. Both hold the OTA's operating point through `benches/integrator.inc`, and write the loop gain of each phase with `wrdata` into their run folders.

The swing bench steps the servo's target outwards from zero in 20 mV steps on each side and takes the gain by AC at 1 Hz at each step, until the gain is under 80 dB and the step is past 0.8 V. It writes every step into `swing.dat`. Each edge of the reported span is interpolated in dB between the last step that holds 80 dB and the first that does not. A step whose operating point misses its target by more than 1 mV ends that side at the step before it. The bench sets `vntol` to 1 nV, because the servo holds the input to microvolts and the default tolerance would leave the gain up to 0.1 dB off.

The stretch row `ugf` prints the transfer-phase crossover of the loop bench, which is the unity-gain frequency that the sizer predicts. The stretch row `gain_edge` prints `gain_edge_db` against the 95 dB that the count row needs over the whole swing.

`make plots` also draws the loop gains of both phases and the swing curve at every corner into `build/plots/`, from the data that the last `signoff run` or `signoff sim` left in `build/signoff/ota/spec/`. A missing data file stops it with the command that makes it.

The tail and cmfb benches run at the slow corner at -40 °C and 1.62 V, through the rows `tail_cold` and `cm_error_cold` of `signoff/ota.toml`. The switched-capacitor CMFB has no DC path, so every bench of `ota` but cmfb holds `cmc` through a 1 GH inductor from a source at the loop's DC equilibrium, V(cmc) = V(ocm) - V(vcm) + V(vbc). You can run one bench while designing:

```
signoff sim signoff/ota.toml noise --schematic --corner ss_hot
```

The schematics are read from `$netlist/{cell}.spice`, with `netlist` set to `netlist` in `signoff/ota.toml`. A review run of a variant renders it into a folder of its own and points the sign-off there:

```
reiterativesizer render --design build/review/cc_half.toml --out build/review/cc_half
signoff sim signoff/ota.toml cmloop --schematic --corner tt -D netlist=build/review/cc_half
```

## Device tables

`make tables` sweeps sky130_fd_pr nfet_01v8 and pfet_01v8 at every corner of `signoff/ota.limits.toml`, with the process, supply and temperature read from that file. Each sweep loads its corner's section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, written out as the section's own includes, because ngspice takes several seconds to read a whole `.lib` file. The tables hold one finger of W = 5 µm, so the sizer sizes in fingers of 5 µm.

| axis | values |
|---|---|
| L | 31 values from 0.15 µm to 8 µm: the edges of the kit's model bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 µm) and geometric steps of at most 1.15 inside each bin |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2 and 1.5 V |
| VSB | 0, 0.2, 0.4 and 0.6 V |
| VGS | 0 V to the corner's supply in 10 mV steps |
| VGS of the noise runs | 0.1 V to the supply in 50 mV steps |

The pfet axes are magnitudes (VSG, VSD and VBS). Every extensive quantity is stored per µm of width.

| column | meaning |
|---|---|
| `id_per_um`, `gm_per_um`, `gds_per_um`, `gmb_per_um` | drain current and conductances |
| `cgg_per_um`, `cgs_per_um`, `cgd_per_um`, `cdd_per_um` | BSIM4 intrinsic capacitances, as magnitudes; fT = gm/(2π·cgg) |
| `vth`, `vdsat` | threshold and saturation voltage |
| `sid_thermal_per_um` | drain noise current density in A²/Hz of all generators but flicker |
| `sid_flicker_1hz_per_um`, `flicker_slope` | flicker density in A²/Hz at 1 Hz and its exponent, S(f) = S(1 Hz)/f^slope, from 10 Hz and 100 kHz |

The noise comes from one `.noise` run at each VGS of the noise grid, in which ngspice reports the flicker and thermal share of every device. ngspice gives these spectra in A/√Hz, and the tables store their squares.

One ngspice process with one thread sweeps one device at one corner over a block of three lengths, in its own folder under `build/tables/runs/`. A process pool as large as the core count runs the blocks and prints each as it finishes (`reiterativesizer tables --workers N` sets the pool). The tables are written as `build/tables/CORNER/DEVICE/{dc,noise}.csv.gz` with `meta.json`, which names the conditions and the grid. They are never committed.

`reiterativesizer.tables.load(device, corner)` gives the lookups:

| method | returns |
|---|---|
| `at(quantity, l, vgs, vds, vsb=0)` | one column at one bias |
| `sweep(quantity, l, vds, vsb=0)` | one DC column over VGS |
| `vgs_for(gm_id, l, vds, vsb=0)` | the VGS that gives a gm/ID, above the weak-inversion peak |
| `at_gm_id(quantity, gm_id, l, vds, vsb=0)` | one column at the VGS of a gm/ID |
| `width_for(current, gm_id, l, vds, vsb=0)` | the width in µm that carries a current at a gm/ID |

Interpolation is linear in log L, VDS, VSB and VGS, and in the logarithm of every positive quantity. A bias outside the grid, a gm/ID that the curve does not reach, a missing or damaged table, a table of other conditions, a corner outside the specification and another kit all raise `TableError`. Between grid points the model bins make L the least smooth axis. A one-off ngspice scan of 161 lengths at tt, made outside the repository while the grid was chosen (VGS = 0.7 V for nfet_01v8 and 0.8 V for pfet_01v8, VDS = 0.75 V), set against interpolation on the grid, found errors of ID, gm or gds of up to 10.7 % for nfet_01v8 between 0.15 µm and 0.25 µm, 5.9 % between 0.5 µm and 0.574 µm, 2.8 % between 0.25 µm and 0.5 µm and 0.8 % above 0.574 µm, and at most 3.5 % for pfet_01v8. Choose L on the grid where it is short.

`make plots` draws gm/ID against ID/W, gm/gds and fT against gm/ID, and the flicker noise at the gate at 100 kHz against gate area (at gm/ID = 12), for each device and corner, as `build/plots/tables_CORNER_DEVICE.png`.

## Layout

`python -m reiterativesizer.layout design/ota_hand.toml build/gds` draws cell `ota_input`, the input pair with its tail. The pair is a common-centroid array (ABBA over BAAB) of four-finger units that share their source diffusion, with a dummy finger at each row end, inside an n-tap guard ring on the common source. The tail sits in its own n-well on `vdd`, and a p-tap ring on `vss` surrounds both. Every port is labelled on metal.

The templates, grids, placement, routing and vias are laygo2's, on the project's own SKY130 layers, rules and grids in `src/reiterativesizer/tech.py`. laygo2's GDS exporters need gdspy and drop text labels, so a small exporter in `src/reiterativesizer/layout/export.py` writes the GDS with gdstk instead. The generator refuses an input finger count that is not a multiple of 8 and an odd tail finger count. DRC, LVS and extraction are the sign-off's.

## Packages

The package needs numpy, scipy, pandas, jinja2, spicelib, laygo2, matplotlib and gdstk, pyyaml for laygo2, and pytest for the tests. All are installed from PyPI into `.venv` by `make`. gdstk stands in for gdspy, which laygo2's own GDS writer would need.

## Open items

`signoff/pending` lists every specification row that is not met yet and every cell, bench and fault that is not built yet, each with its reason. CI prints it after the sign-off verdict.
