# reiterativesizer

reiterativesizer sizes, draws and proves the integrator amplifier of an extended-counting A/D converter on SKY130. The amplifier is a fully differential folded cascode with a pfet_01v8 input pair, two gain boosters and a switched-capacitor common-mode feedback loop, after the operational amplifier of Rombouts and Weyten ("A versatile Nyquist-rate A/D converter with 16–18 bit performance for sensor readout applications", Section 5). The tool renders its netlist from a design file, simulates it in ngspice, draws it with laygo2 and hands it to the sign-off command.

After the supply comes up, run the clocks `phi1` and `phi2` for 35 µs before the first conversion, because the switched-capacitor CMFB removes only part of the output common-mode error on each `phi2`: the powerup bench (`start_error`, at most 20 mV) reads the error from 29.4 to 35 µs after the end of a 5 µs supply ramp, and it read 1.05, 6.91 and 8.75 mV at tt, ss_hot and ff_cold in `signoff sim signoff/ota.toml powerup --schematic --corner tt,ss_hot,ff_cold` on commit 500bbba.

## Getting started

You need a machine with ngspice 45, Magic, Netgen, KLayout, Python 3.11 and the sky130A process kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command that judges the project's layouts, netlists and benches. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | creates `.venv` and installs the package, sweeps the device tables into `build/tables/` when they are missing, sizes the amplifier from `spec/ota.toml` into `design/ota.toml`, renders the netlists into `netlist/` and a fresh copy into `build/netlist/`, draws `build/gds/ota_input.gds`, `ota_fold.gds`, `ota_top.gds` and `ota_core.gds` and checks the input pair's guard ring, runs `signoff run signoff/ota.toml`, prints the predicted figures beside the simulated ones, the wiring resistance of the extracted input stage and the behavioural loop's errors over N (see Behavioural loop) |
| `make test` | creates `.venv` and the device tables if needed and runs the unit tests with pytest |

`make` prints the sizing steps, the render and layout steps, then the sign-off report, one line per check group with its items, and the verdict, and ends with the comparison, the wiring report (see Layout) and the behavioural loop's table. The sign-off writes `build/signoff/ota/report.json` with every figure, the logs of each tool, and `spec/table.md` and `spec/values.csv` with the specification table.

## Sizing

To resize the amplifier, edit `spec/ota.toml` and run `make`. The sizer writes `design/ota.toml` and `build/ota/predicted.csv`, and `make` goes on to render, draw, sign off and compare. The size step takes about 25 s on one core, of which about 11 s go to reading the device tables: the median of three runs of `reiterativesizer size spec/ota.toml`, each pinned to one core with `taskset`, was 25.3 s on commit 968418d and 105.3 s on commit bb5f3a7, before a lookup took every column of a bias in one interpolation and kept its VGS sweeps. Commit the changed `design/ota.toml` and `netlist/` with the specification, because CI fails when `make` changes them.

The specification file holds the designer's choices. The limits come from `signoff/ota.limits.toml` and are never repeated there.

| table | keys | meaning |
|---|---|---|
| `margin` | `noise`, `supply_current`, `swing`, `dc_gain_db` | design margin under the noise and supply limits and over the swing limit, as fractions of the limit, and over the gain limit in dB |
| `network` | `c1_pf`, `c2_pf`, `cl_pf` | integrating and sampling capacitors and the load, per side |
| `clock` | `frequency_mhz`, `nonoverlap_ns` | the clock, whose phase bounds the settling window with the settling row |
| `settling` | `linear_share`, `accuracy` | share of the settling window given to linear settling, and the error it must reach |
| `conditions` | `vicm`, `vcm_ratio` | input common mode, and the output common mode as a fraction of VDD |
| `edge` | `vod`, `gain_db`, `margin_db` | the differential output at which the gain at the swing edges is held (0.8 V), the gain it must keep there at every corner (95 dB), and the margin that the sizer adds to it |
| `booster` | `ugf_over_hold`, `ugf_under_pole`, `steered_share`, `comp_min_um` | the boosters' bandwidth window (unity-gain frequency over a fraction of the hold-phase crossover and under a fraction of the pole of the node that the booster senses), the least share of a load unit that each booster's common-mode loop steers, and the side of the smallest booster output capacitor |
| `booster_n`, `booster_p` | `input_gm_id`, `input_l`, `cascode_gm_id`, `cascode_l`, `load_cascode_gm_id`, `load_cascode_l`, `sense_gm_id`, `sense_l`, `diode_gm_id`, `diode_l` | gm/ID at tt and L of each booster role: the input pair, the cascode on the folding side, the cascode of the loads, the common-mode sense pairs and the common-mode diode |
| `reference` | `ratio`, `unit_fingers`, `l`, `pfet_unit_w`, `pfet_unit_l`, `nfet_unit_w`, `nfet_unit_l` | the constant-gm reference (wide over unit device, fingers and L of the unit device) and the pfet and nfet mirror units that every bias current is copied from |
| `reference` | `xhigh`, `partners`, `partner_w` | the reference resistor: the res_xhigh_po model, the partner models in series with it that the sizer tries (res_high_po_W or res_generic_nd), and the width of a partner whose kit cell takes any width |
| `degeneration` | `model` | the resistor of the folding and top sources and of their bias diodes, a res_high_po_W or res_xhigh_po_W |
| `input`, `fold`, `top`, `ncas`, `pcas` | `gm_id`, `l`, and `stack_margin_mv` for the stack devices | gm/ID at tt and L of each role, and the margin over VDSAT that the headroom budget gives each stack device at the swing edge |
| `tail` | `units` | tail current in reference units, a multiple of 4 |
| `fold` | `margin_over_tail`, `cmc_units`, `level_margin_mv` | folding current over the tail current, the share of it that `cmc` steers, in bias branches, and how far over its saturation voltage `vbnc` holds the folding source |
| `compensation` | `fold_pole_ratio` | folding pole over the hold-phase crossover |
| `fixed.device.NAME`, `fixed.resistor.NAME`, `fixed.capacitor.NAME` | as in the design file | the devices that the sizer copies unchanged: start-up and CMFB |

The margins are `noise = 0.08` and `supply_current = 0.05`, which make targets of 11.04 nV/√Hz and 570 µA. The sizer holds both targets at every corner in both readings of the resistors' temperature coefficient, as ngspice simulates the kit and with the coefficient that the cards declare (see Resistors). Once the declared reading joined, the 0.10 margin that the noise had before left no design under 570 µA: the noise binds at ss_hot as simulated and the supply at ss_hot declared, where the reference carries 4 % more current. The noise margin of 0.08 still covers the sizer's noise prediction, which came out 1.4 to 2.5 % under the noise bench at the three corners in the `.ci/run` of commit d8195af on a clean clone. The supply margin stays at 0.05. With the boosters sized, the design draws 553.0 µA at ss_hot declared (predicted), so the supply target leaves 17 µA to spare.

An unknown, missing or out-of-range key, a tail that is not a multiple of 4 reference units and another kit are errors that name the key. The file `design/ota_hand.toml` is the hand-sized design that the specification started from. It is kept as a reference, and the tests of the layout generator and of the margin report read it.

The sizer works in bias branches of two reference units (15 µA at 7.5 µA of reference), because every degenerated source is a copy of a bias diode fed by two pfet units. The tail carries `tail.units` reference units, the folding source at least (1 + `margin_over_tail`) times the tail, and the top source the folding current less the input branch. Each step is an equation on the device tables:

| step | equation |
|---|---|
| widths | ID/W at each role's gm/ID and L at tt, in fingers of 5 µm, the tables' own finger width. The input pair is rounded up to a multiple of 8 fingers for the layout |
| degeneration | each source's resistor drop is the headroom that the swing target leaves, after the saturation voltages and stack margins of the source and its cascode, read at each corner's own bias in both readings. The resistor is the shortest that any corner and reading asks for |
| vqref | the res_high_po_0p35 resistor that sets booster P's input level leaves the top source its saturation voltage plus margin at every corner and reading. Its sink's current is read at the sink's own drain voltage, which is vqref, rather than at its diode's |
| vbnc | a copy of the nfet cascode at its current density over a res_high_po_0p35 resistor, so that vbnc is the folding net's level plus the cascode's VGS. The resistor puts the folding net `fold.level_margin_mv` over the folding source's VDSAT where it sits lowest over the corners and readings |
| boosters | each booster is sized by the same folded-cascode code: the input pair and both cascodes at their gm/ID and L, the current sources as unit copies of vbp and vbn, one load unit, and folding units that leave the common-mode loop `steered_share` of a load unit. The common-mode tails are chosen so that the steered current stands to them in a ratio of small whole numbers, which the steered devices and the common-mode diode copy exactly. The tail takes the fewest units whose unity-gain frequency, gm_in/(2π·C) with C the gate of the cascode it drives, its own capacitor and its cascodes' drains, clears `ugf_over_hold` of the hold-phase crossover at every corner. The output capacitor then grows until the unity-gain frequency sits under the geometric centre of the window, whose upper edge is `ugf_under_pole` of the pole of the sensed node |
| vbpc | a copy of the boosters' pfet cascodes under a res_high_po_0p35 resistor. The resistor length gives the devices that vbpc stacks (booster P's folding side and cascodes, booster N's loads and load cascodes) the greatest least headroom over the corners and readings |
| reference | the reference current that the noise needs is rounded up to 0.1 µA. The resistor of the constant-gm reference balances the unit device's VGS against the wide device's VGS plus I·R on the tables, trimmed with the reference's own drain voltages. It is a pair: res_xhigh_po units in parallel, each at least one square long, in series with a partner, in the share that makes the pair's declared resistance equal at the coldest and the hottest corner (-40 and 125 °C). The share comes from the two model cards, read from the kit, with the res_xhigh_po coefficient at the typical sheet resistance. The reference current at each corner follows from the same balance with the corner's pair, in both readings |
| partner | the sizer sizes a whole design with each model of `reference.partners` and keeps the one that draws the least supply current at its worst corner and reading. It prints the candidates side by side |
| noise | the input-referred density is 2·(S_in + S_fold + S_foldc + S_top)/gm1², with each device's thermal and flicker density from the tables at its bias, a degenerated source passing its own noise by 1/(1 + G·Rs)² and its resistor's 4kT/Rs by (G·Rs/(1 + G·Rs))², G = gm + gmb + gds. The reference current is solved so that the sum of every term at the corner and reading where that term is largest meets the target |
| output capacitor | the square MIM capacitor that puts the hold-phase crossover, β·gm1/(2π·C), at the folding pole over `fold_pole_ratio` at every corner |
| booster gain | gm_in times the booster's two cascoded sides in parallel, each ro + rs + (gm + gmb)·ro·rs, at the booster's own bias on the tables |
| gain | the two outputs solved as one linear network: each cascode with its gm, gmb and gds, its source on the degenerated sources (and the input device) or the top source, each booster driving its two cascode gates apart by its DC gain times the difference of the nodes it senses, booster N holding its outputs' common mode, booster P's common-mode loop holding the pfet cascode sources' common mode, the CMFB holding the outputs' common mode with a current into both folding nets, and the drain junction conductance of both cascodes on each output. With the two sides alike this is gm1 times the two boosted cascode resistances in parallel |
| edge gain | the same network with each cascode at its own output's level, vcm ± `edge.vod`/2. By symmetry the gains at +vod and -vod are equal. The sizer refuses a design whose edge gain falls under `edge.gain_db` plus `edge.margin_db` at a corner |
| crossover | β·gm1/(2π·C) in the transfer phase, with β = C1/(C1 + C2 + Cgg of the input device) and C the load, the output capacitor, the cascodes' drains, the CMFB's sense and switched capacitors and C1 in series with C2 + Cgg |
| swing | 4 times the lesser distance from the output common mode to either stack's edge, with every stack device at VDSAT |
| supply | the reference current times the mirror ratios of every branch from vdd, and the start-up load |
| budget | at every corner and reading, the supply current, the part of it that the boosters and their references draw, and the current left for the boosters: the supply target less every other branch |

Supply, noise and the stack levels are held in both readings. Gain, crossover and swing are held as simulated, which is how the sign-off's benches read them.

In the predictions, the folding net and the pfet cascode sources sit where the drawn booster references put them (`vbnc` less the nfet cascode's VGS, and `vqref`). The pfet cascode is pfet_01v8_lvt and comes from its own table. The levels that the gain equation takes came within 10 mV of the operating point at every corner (`reiterativesizer op` after `make` on commit 38c51a5: the folding net 4.5, 7.8 and 2.8 mV under the prediction at tt, ss_hot and ff_cold, the pfet cascode sources 6.2, 4.3 and 9.2 mV under it).

The size step prints its targets, the candidates for the reference's partner side by side, one line per step with the figure it fixed, the current budget at each corner in both readings, the levels of the stacks, each booster with its gain and window at every corner, its references, the edge gain, and the table of predicted figures. For example, for the design of commit 38c51a5:

```
reference with res_generic_nd refused: supply: the noise target of 11.04 nV/rtHz needs 84.1 uA in each input device at ss_hot, which puts the supply current at ss_hot declared at 605 uA against 570 uA
input pair: gm/ID 16.0, L 1 um, 88 fingers of 5 um, 75.0 uA at tt
  ss_hot declared    reference   8.41 uA, supply  553.0 uA, of which boosters  98.1 uA; left for the boosters  115.1 uA
booster N: tail 1 units, 3.75 uA in each input and 11.24 uA in each cascode at tt (3.75 uA steered by its common-mode loop); in 3 x 5/0.5 (gm/ID 16.5), cas 8 x 5/0.5 (gm/ID 22.2), lcas 6 x 5/1 (gm/ID 14.2)
vbnc: 2 x 5/0.5 um nfet_01v8 over res_high_po_0p35 l = 40.99 um, which puts the folding net on its budget where it sits lowest and 40.7 mV over it at ss_hot declared
gain at +/-0.8 V against 95 dB and 3 dB of margin: tt 133.8 dB, ss_hot 108.2 dB, ff_cold 136.4 dB
```

When a target cannot be met with any partner, the sizer names the binding equation and its figures for each, writes nothing and exits with 1. With `margin.noise = 0.35`, for example, it prints:

```
error: with res_high_po_1p41, supply: the noise target of 7.80 nV/rtHz needs 160.1 uA in each input device at ss_hot, which puts the supply current at ss_hot declared at 1129 uA against 570 uA; with res_generic_nd, supply: the noise target of 7.80 nV/rtHz needs about 156 uA in each input device at tt, which puts the supply current at ss_hot declared at about 1251 uA against 570 uA
```

`build/ota/predicted.csv` holds one row per corner with `gain_db`, `ugf_mhz` (the transfer-phase crossover that the stretch row `ugf` prints), `vn_100k_nv`, `vn_10_nv`, `idd_ua`, `swing_vpp` and `gain_edge_db` (the lower of the gains at +0.8 V and -0.8 V differential output). `reiterativesizer compare` prints these beside `build/signoff/ota/spec/values.csv` of the last `make`, with the tolerances below, and marks each miss. It exits with 1 on a miss unless `signoff/pending` holds the row `sizer:compare` and its reason names the row and corner of every miss (for example `dc_gain at tt`) with the figures, so that a new miss still fails. A missing `values.csv`, or a figure missing from it, is an error that names `make`.

| predicted | sign-off row | tolerance |
|---|---|---|
| `gain_db` | `dc_gain` | 3 dB |
| `ugf_mhz` | `ugf` | 20 % of the simulated figure |
| `vn_100k_nv` | `noise` | 20 % |
| `vn_10_nv` | `flicker_10hz` | 20 % |
| `idd_ua` | `supply_current` | printed only |
| `swing_vpp` | `swing` | printed only |
| `gain_edge_db` | `gain_edge` | 3 dB |

Each row also carries predicted figures that no sign-off row holds yet. They must be finite numbers, and `reiterativesizer compare` reads them but does not compare them. The op command prints the two levels beside its own operating point (see Commands).

| predicted | figure |
|---|---|
| `gain_pos_db`, `gain_neg_db` | gain of the main amplifier at +0.8 V and -0.8 V differential output |
| `bn_gain_db`, `bn_ugf_mhz` | DC gain and unity-gain frequency of booster N |
| `bp_gain_db`, `bp_ugf_mhz` | DC gain and unity-gain frequency of booster P |
| `fold_net_v` | level of the folding nets fp and fn at zero differential output |
| `pcas_source_v` | level of the pfet cascode sources qp and qn at zero differential output |

## The design file

The design that is signed off lives in `design/ota.toml`, which the sizer writes and whose first line names its generator. Every device has a model, a finger width `w` and length `l` in micrometres, a finger count `nf`, and for the main amplifier's roles the design current `current_ua` at tt. A resistor has a model, a length `l` and an optional count `units` of equal resistors in parallel, each drawn and netlisted as an instance of its own. The netlist and the layout both read their sizes from this file. After a change, update the committed netlists:

```
make render
```

This sizes the design again and writes `netlist/ota.spice` and `netlist/ota_input.spice`, and three files that only the benches use (see Benches), whose first lines name their generator. The sign-off's rebuilt check fails when the committed netlists differ from a fresh render.

`netlist/ota.spice` follows the layout's hierarchy, one subcircuit for each cell:

| subcircuit | instance in `ota` | holds |
|---|---|---|
| `ota_core` | `xcore` | the input stage `ota_input` (`xin`), the folding array `ota_fold` (`xfold`) and the top array `ota_top` (`xtop`) |
| `ota_fold` | `xcore.xfold` | the folding sources with their cmc-steered part, their degeneration resistors, and the nfet cascodes |
| `ota_top` | `xcore.xtop` | the top sources, their degeneration resistors, and the pfet cascodes |
| `ota_boostn`, `ota_boostp` | `xbn`, `xbp` | each booster with its output capacitors |
| `ota_cmfb` | `xcm` | the switched-capacitor CMFB and its clock inverters |
| `ota_bias` | `xbias` | the reference, the bias diodes and the booster references |

`ota` itself holds only these instances and the two load-compensation capacitors. Its nets `fp`, `fn`, `qp`, `qn`, `bn_p`, `bn_n`, `bp_p`, `bp_n`, `cmc` and the bias lines join the cells, so a bench that builds the amplifier from the cells can break any of them (see Benches). Inside the core a device's path carries the core's and its cell's instances, for example `xdut.xcore.xfold.xmfp`.

Every transistor is netlisted with `m` and `mult` both equal to its finger count. ngspice multiplies the device by `m`, but the kit's mismatch term divides by sqrt(l·w·mult) and never reads `m`, so with `m` alone every device had the mismatch of one finger. On the sized design the offset bench gave a sigma of 4.51 mV at tt that way and 0.53 mV with `mult` (`signoff sim signoff/ota.toml offset --schematic --corner tt` on a render of each), with the nominal supply current and gain unchanged to every printed digit. Netgen's setup for the kit deletes `mult` before it compares, so LVS does not see it.

The folding sources and the top sources are degenerated by res_high_po_1p41 resistors, so that their noise current approaches 4kT/R rather than the channel noise of an undegenerated device at the same headroom, and their flicker noise is divided by (1 + gm·R)². Every degenerated source is mirrored from a bias diode of the same unit device over one unit resistor, so the mirror ratios hold at every corner. The cmc-steered part of each folding source has a resistor of its own, which keeps the full range of the common-mode loop. All currents come from a constant-gm reference in weak inversion, whose current follows T/R. Its resistor is res_xhigh_po in series with res_high_po, whose declared coefficients cancel (see Resistors). It therefore draws its highest current at ss_hot, where the noise row binds, and a start-up branch pulls its pfet gate down until the reference carries current. The outputs carry a MIM capacitor each, which places the crossover of the hold phase below the folding pole.

The design currents at tt, from `design/ota.toml`, are:

| quantity | value |
|---|---|
| input common mode | 0.15 V |
| output common mode | 0.5·VDD (`vcm`) |
| reference branch | 7.5 µA, two branches |
| tail current | 150 µA, 20 fingers of the reference's pfet unit |
| folding source current | 165 µA per side, 150 µA from `vbnf` and 15 µA from `cmc` |
| top source current | 90 µA per side |
| degeneration drop | 84 mV (folding) and 102 mV (top) at 27 °C, rising with T because I·R of a constant-gm reference is proportional to T and res_high_po rises by 0.05 % per kelvin |
| booster N | 3.75 µA in each input, 11.24 µA in each cascode |
| booster P | 5.0 µA in each input, 5.0 µA in each cascode |

The input common mode is 0.15 V rather than 0.3 V, because at ss, -40 °C and 1.62 V a 0.3 V input common mode leaves the tail only 0.145 V (`reiterativesizer op --corner ss_hot --temp -40 --vdd 1.62 --vicm 0.3`, see `doc/design_review.rst`).

### Resistors

The kit's model cards declare a temperature coefficient for every resistor, and ngspice 45 applies it, and gives the body its thermal noise, for every kit resistor that was measured except res_xhigh_po (and res_iso_pw), whose body is an expression of node voltages. The project therefore reads every resistor twice: as simulated, which is what the sign-off's benches see, and declared, with the card's coefficient of res_xhigh_po emulated (see `--declared-tc` under Commands). `src/reiterativesizer/resistors.py` reads the cards from the kit: sheet and head resistance from the corner's parameter files, and tc1, tc2 and the nominal temperature from `models_resistors.spice`. A card without tc1, an expression that names an unknown parameter and a model that the kit's library does not define are errors that name it.

res_xhigh_po stays in the reference, where its high sheet resistance keeps the resistor small, but as 18.2 % of a pair whose other 81.8 % is res_high_po_1p41: two res_xhigh_po_5p73 of l = 6.49 µm in parallel, in series with one res_high_po_1p41 of l = 21.47 µm. The share is the one that gives the pair equal declared resistance at -40 and 125 °C. At tt, ngspice reads the pair at 6239.1, 6382.5 and 6685.3 Ω at -40, 27 and 125 °C, which the two cards give by hand to 0.01 %, while the declared pair is 6434.1, 6376.9 and 6436.0 Ω by hand (`pytest -s tests/test_resistors.py` on the design of commit d8195af, whose tests hold the pair and the balance within 1 % in `.ci/run`). The two readings of the reference current then differ only by the 18 % of res_xhigh_po: at ss_hot 8.042 µA as simulated and 8.387 µA declared, which the balance VGS1 = VGS2 + I·R gives by hand to 0.01 % from the run's gate voltages and the hand pair, and the sizer's tables to 0.3 %.

Two partners were compared, each in a whole sizing at the same targets (`make`, then `reiterativesizer size` on copies of `spec/ota.toml` for the last two lines):

| reference | degeneration | reference current at ss_hot over tt, simulated / declared | at ff_cold | supply at the 11.04 nV/√Hz noise target, worst corner and reading |
|---|---|---|---|---|
| 18.2 % res_xhigh_po, res_high_po_1p41 | res_high_po_1p41 | 1.076 / 1.122 | 1.007 / 0.977 | 569.8 µA at ss_hot declared, chosen |
| 38.0 % res_xhigh_po, res_generic_nd of 1 µm | res_high_po_1p41 | 1.078 / 1.180 | 0.991 / 0.931 | 623 µA at ss_hot declared, refused |
| 18.2 % res_xhigh_po, res_high_po_1p41 | res_xhigh_po_5p73 | | | 600 µA at ss_hot declared, refused |
| 38.0 % res_xhigh_po, res_generic_nd of 1 µm | res_xhigh_po_5p73 | | | 616 µA at ss_hot declared, refused |

The sizer prints the first two lines itself; a refused candidate's figures are those of its design at the noise target before whole fingers, with the stacks at their budgeted levels.

The n-diffusion partner has the larger coefficient, so it needs twice the share of res_xhigh_po, and the readings of the reference current at ss_hot spread twice as far. The degeneration moved from res_xhigh_po_5p73 to res_high_po_1p41 for the noise row: with res_xhigh_po the declared coefficient lowers the degeneration's body at ss_hot to 0.77 of its simulated value and raises the resistors' noise there, so the same noise target needs 600 µA instead of 569.8 µA. res_high_po's coefficient and noise are simulated, so the noise bench reads them as they are, and no noise companion or clamp diode is needed for it. The vqref resistor of booster P is res_high_po_0p35 for the same reason: as res_xhigh_po its declared drop at ss_hot was 20 % under the simulated one, and the length that served both readings left the pfet cascodes too little headroom at the swing's upper edge: the swing row read 1.584 Vpp at ss_hot against 1.6 Vpp, and `gain_edge` 77.06 dB, in a `make` run of that design, which was not committed.

`reiterativesizer study-tc` after `make` on the design of commit 38c51a5 (supply in µA, noise in nV/√Hz at 100 kHz; the current left for the boosters is the sizer's prediction, 570 µA less every branch but the boosters and their references):

| corner | reference, simulated / declared | supply, simulated / declared | noise, simulated / declared | left for the boosters, simulated / declared |
|---|---|---|---|---|
| tt | 7.50 / 7.50 µA | 486.9 / 487.3 | 9.308 / 9.303 | 164.2 / 163.9 µA |
| ss_hot | 8.06 / 8.41 µA | 523.0 / 545.3 | 11.194 / 10.931 | 133.8 / 115.1 µA |
| ff_cold | 7.55 / 7.32 µA | 493.1 / 478.4 | 7.418 / 7.545 | 160.7 / 172.9 µA |
| ff_low_hot (crossing) | | 734.3 / 760.9 | 9.933 / 9.748 | |

The boosters and their references draw 87.5, 94.1 and 88.1 µA at tt, ss_hot and ff_cold as simulated and 98.1 µA at ss_hot declared (predicted), inside the current left for them at every corner and reading.

The reference currents are the sizer's. Supply and noise hold their limits at the three corners in both readings. Every crossing at 125 °C with low R and C stays over 600 µA, at either supply and at ss as well as ff, because a flat resistor leaves the constant-gm current proportional to absolute temperature. `reiterativesizer bench supply` on commit 500bbba read 700.8 µA at ss and 1.62 V (`ss_low`), 738.0 µA at ss and 1.98 V (`ss_low --vdd 1.98`), 697.4 µA at ff and 1.62 V (`ff_hot_1v62`) and 734.3 µA at ff and 1.98 V (`ff_low_hot`). These cases belong to the crossing study, which is still open.

The layout step will need a poly resistor template for res_high_po, drawn like the one for res_xhigh_po (polysilicon body with licon heads, p+ implant and the poly resistor marker) but with the RPM layer (86/20) in place of URPM (79/20), in the widths 1.41 µm (reference partner and degeneration) and 0.35 µm (vqref). The res_xhigh_po template is needed in 5.73 µm for the reference's two units, which should sit beside their partner so that they see the same temperature.

### Boosters

Each gain booster is a folded cascode with cascoded loads, sized by the same code as the main amplifier with its own targets. Booster N has a pfet input on the folding nets, nfet cascodes at `vbnc` and pfet load cascodes at `vbpc`. It holds its output common mode at `vbnc`, which sets the nfet cascodes' gates and so the folding nets. Booster P has an nfet input on the pfet cascode sources, pfet cascodes at `vbpc` and nfet load cascodes at `vbnc`. It holds its own inputs at `vqref`, a fixed drop below `vdd`, because its outputs sit too low for a differential pair to sense them at 1.62 V. Each common-mode loop senses through two differential pairs whose halves both work into a diode, so that both halves see the same drain voltage, and steers part of the load (booster N) or of the folding current (booster P) through a copy of its diode in an exact ratio. A MIM capacitor on each booster output sets the crossover of the booster's common-mode loop, and the sizer grows it where the booster's unity-gain frequency would sit too high in the window. Booster N's common-mode loop crosses over above the pole of its diode at tt and ff_cold and just under it at ss_hot, so its margin is low (`boost_n_cm_margin`), and it must be read again after a resize. `signoff sim signoff/ota.toml boostcm --schematic --corner tt,ss_hot,ff_cold` on commit 500bbba gave crossovers of 10.7, 7.7 and 12.7 MHz with 15.8°, 33.6° and 12.3° of margin at tt, ss_hot and ff_cold. The pole of `cmb`, the conductance on the node (the diode's gm and the devices' gds) over its capacitance (the cgg of `XMX`, `XM9` and `XM10` and the drains of `XMB` and `XMD`, about 1 pF), lies at 8.5, 8.3 and 9.6 MHz at the same corners, by hand from the operating points of `reiterativesizer bench supply` on the same commit.

`vbnc` is a copy of the nfet cascode at its current density over a res_high_po_0p35 resistor, and `vbpc` a copy of the boosters' pfet cascodes under another. Each resistor's drop follows the degeneration's, because both come from the same reference and resistor family. The folding net is held 100 mV over the folding source's VDSAT (`fold.level_margin_mv`), 50 mV more than the swing budget gives it. With the net at the budget alone, the folding source sat so close to triode that its drain capacitance was 3.35 pF at tt against the 2.7 pF that the tables gave the sizer, and the noise bench read 11.45 nV/√Hz at ss_hot.

The phase margin is set by the output capacitor. With the hold-phase crossover at a quarter of the folding pole it read 56.8° at ff_cold with the folding net at its budget, and 47.9° with the net 50 mV higher, where the pole rose and the capacitor shrank with it. With `compensation.fold_pole_ratio` at 6 it read 62.3°, and at 8 it reads 74.2°. The place of the boosters' unity-gain frequencies in their window moved it by less than 1° (62.3° with the window's lower edge at half the hold-phase crossover, 61.9° with it at the crossover, both at a ratio of 6). These were `make` runs or loop-bench runs on designs that were not committed.

The predicted figures of the design of commit 38c51a5, beside the sign-off's in the same `make` run (boosters as predicted, the bench of the boosters comes next):

| corner | booster N gain, unity-gain frequency, window | booster P gain, unity-gain frequency, window | DC gain, predicted / simulated | gain at ±0.8 V, predicted / simulated |
|---|---|---|---|---|
| tt | 72.5 dB, 25.7 MHz, 12.2 to 118.8 MHz | 79.4 dB, 21.8 MHz, 12.2 to 172.3 MHz | 135.1 / 135.9 dB | 133.8 / 128.1 dB |
| ss_hot | 64.2 dB, 21.6 MHz, 10.2 to 129.5 MHz | 76.0 dB, 16.9 MHz, 10.2 to 176.4 MHz | 131.6 / 133.0 dB | 108.2 / 111.8 dB |
| ff_cold | 73.7 dB, 32.8 MHz, 15.8 to 123.1 MHz | 80.4 dB, 27.7 MHz, 15.8 to 177.5 MHz | 136.9 / 137.9 dB | 136.4 / 117.7 dB |

The DC gain lies within 1.5 dB of the openloop bench at every corner. The gain at ±0.8 V misses by +5.7, -3.6 and +18.8 dB, which `signoff/pending` lists under `sizer:compare`. At +0.8 V at ff_cold a current into one output sees an impedance 12 times lower in ngspice than in the sizer's network with the simulated device figures and booster gains, and booster P's outputs then move together three times as far as apart. The network treats each booster as a pure differential gain, so it leaves out the boosters' common-mode paths and the unequal bias of their halves at the swing edges. The simulated edge gain is 111.8 dB or more at every corner, against the 95 dB of `gain_edge`.

The window's lower edge is half the hold-phase crossover and its upper edge half the pole of the sensed node, with the booster's own input and sense gates on that node.

## Commands

| command | what it does |
|---|---|
| `reiterativesizer size SPEC [--design FILE] [--predicted FILE]` | sizes the main amplifier and its bias from a specification file and writes the design file (`design/ota.toml`) and the predictions (`build/ota/predicted.csv`), see Sizing |
| `reiterativesizer compare [--predicted FILE] [--values FILE] [--pending FILE]` | prints the predicted figures beside the last sign-off's, see Sizing |
| `reiterativesizer render [--design FILE] [--out DIR]` | renders the netlists from a design file |
| `reiterativesizer tables [--out DIR] [--workers N]` | sweeps the device tables at every corner |
| `reiterativesizer plots [--tables DIR] [--signoff DIR] [--residue FILE] [--out DIR]` | draws the table plots, the loop-gain, swing and settling plots from the benches' run folders, and the behavioural loop's errors against N |
| `reiterativesizer op --corner NAME [--temp C] [--vdd V] [--vicm V] [--predicted FILE]` | runs the operating point with the output held at 0 V, +0.8 V and -0.8 V differential, and prints VDS minus VDSAT of every stack device, the tail's VSD and current, the capacitance of the folding net `fp`, and the levels of `fp`, `fn`, `qp` and `qn` beside the sizer's prediction |
| `reiterativesizer bench BENCH --corner NAME [--temp C] [--vdd V] [--declared-tc] [--netlist DIR] [--out DIR]` | runs `benches/BENCH.sp` at a corner or crossing as the sign-off does and prints every figure that the deck prints |
| `reiterativesizer study-tc [--netlist DIR] [--signoff DIR]` | runs supply and noise with and without the declared temperature coefficient of res_xhigh_po and writes `build/study/resistor_tc.csv` |
| `reiterativesizer noise --corner NAME [--netlist DIR] [--out DIR] [--predicted FILE]` | runs the noise bench's network with ngspice's per-device noise and prints every device's share of the input-referred noise at 100 kHz and 10 Hz |
| `reiterativesizer residue [--spec FILE] [--signoff DIR] [--out DIR]` | prints the behavioural loop's two errors for each N at every corner and writes `build/residue/residue.csv`, see Behavioural loop |
| `reiterativesizer wiring [--netlist FILE] [--design FILE]` | prints the wiring resistance of the extracted input stage's supply feed, common source and well tie, and each one's drop at the tail's design current, see Layout |

`make margins` runs it at the three corners of the specification. The capacitance of `fp` is the sum of the BSIM4 operating-point capacitances of the devices on it (drain cdd + capbd, source css + capbs, gate cgg). These leave out the gate overlap capacitance, so the figure reads about 15 % low: at tt it gives 1214 fF where AC runs of the same five devices at their bias gave 1429 fF. The op command flags every stack device with less than 50 mV of margin and a tail that carries less than 95 % of the current that its mirror sets. At zero differential output it prints the simulated levels of the folding nets `fp` and `fn` and the pfet cascode sources `qp` and `qn` beside `fold_net_v` and `pcas_source_v` of the corner's row in `build/ota/predicted.csv` (or `--predicted FILE`). It flags a level when the further net of its pair is more than 10 mV from the prediction in either direction. A missing or garbled prediction, or a log without the four node voltages, is an error, and the prediction is read before the run. When `--temp`, `--vdd` or `--vicm` moves the corner, the prediction does not apply, so the report says that the level table is skipped and gives the margins alone. It exits with 1 when it flags anything, and writes its deck, log and report to `build/op/CORNER/`. The corners are read from `signoff/ota.limits.toml`, and `--temp` and `--vdd` move one corner to a crossing, for example:

```
reiterativesizer op --corner ss_hot --temp -40 --vdd 1.62
```

The bench command builds its deck as the sign-off does, with the model header of the corner's process and passive parameter files, `.option seed=1` and `ota.spice` and `ota_input.spice` from `--netlist` (`netlist` by default). It runs in `build/bench/BENCH/CASE/` and exits with 1 when ngspice fails. Besides the corners of the specification it takes the crossings below, and `--temp` or `--vdd` adds the moved value to the folder name.

| crossing | process | supply | temperature | R and C |
|---|---|---|---|---|
| `ss_low` | ss | 1.62 V | 125 °C | low |
| `ff_high` | ff | 1.98 V | -40 °C | high |
| `ss_cold` | ss | 1.62 V | -40 °C | high |
| `ff_hot_1v62` | ff | 1.62 V | 125 °C | low |
| `ff_low_hot` | ff | 1.98 V | 125 °C | low |

ngspice drops the declared temperature coefficient of sky130_fd_pr__res_xhigh_po, because the body resistance is an expression of node voltages. `--declared-tc` emulates it with a copy of the corner's resistor parameter file, written into the run folder, whose res_xhigh_po sheet resistance Rs is scaled by 1 + tc1·(T − 25) + tc2·(T − 25)², with tc1, tc2 and the nominal 25 °C read from the kit's card of the body (tc1 = -1.47e-3 - 5e-7·Rs and tc2 = 2.7e-6 in this kit). The folder then ends in `_declared`.

The study-tc command runs supply and noise at every corner and at `ff_low_hot`, the crossing of the bench command with the highest supply current, both as ngspice simulates the kit and with the declared coefficient, three runs at a time in `build/study/runs/`. It prints them beside the sign-off's figures from `build/signoff/ota/spec/values.csv`, which `make` writes, and marks every figure past its limit in `signoff/ota.limits.toml` with `miss`. It exits with 0 when every run finished, misses included.

The noise command shows you where the input-referred noise of the noise bench comes from. It runs the network of `benches/noise.sp` at one corner of the specification with `netlist/ota.spice` (or `DIR/ota.spice`) and the bench's generated resistor companions and clamp diodes, and asks ngspice for the spectrum of every device. Each device is named by its instance path, for example `xdut.xcore.xmfp`, so the two heads of a kit resistor count as one device and a plain resistor or a diode counts under its own name. A res_xhigh_po has two rows under its own path (for example `xdut.xbias.xr_0`), which are kept apart so that you can compare them. The `resistor head` row is the noise that ngspice gives for the kit cell, and the `resistor body` row is the noise of its companion `xnoise_xdut_xbias_xr_0` in `netlist/ota_resnoise.spice`. Any other kit resistor, such as the degeneration's res_high_po, has one `resistor` row, because ngspice gives its body noise itself. A contribution is referred to the input by the bench's gain at that frequency, which is the output noise over the input-referred noise. Generators whose names end in `1overf` are flicker noise, and all others are thermal noise. The command prints the devices largest first by their share at 100 kHz, with the total and the bench's own figure, and writes `breakdown.csv`, `noise.raw`, the deck and its log to `build/noise/CORNER/`:

| column | meaning |
|---|---|
| `device` | instance path, or for a companion the path of its kit resistor |
| `kind` | `mosfet`, `resistor`, `resistor head`, `resistor body` or `diode` |
| `share_100k`, `thermal_100k`, `flicker_100k` | the device's share of the input-referred noise power at 100 kHz, and its thermal and flicker parts, in % |
| `vn_100k_nv` | the device's own input-referred density at 100 kHz in nV/√Hz |
| `share_10`, `thermal_10`, `flicker_10`, `vn_10_nv` | the same at 10 Hz |

After the table the command prints the shares summed by role, largest first at 100 kHz, with the number of rows in each role. A role is the device path without a parallel unit's number (`_0`, `_1`, ...) and without a final side letter `p` or `n` when the same path with the other letter is also a row. For example `xdut.xcore.xmfp` and `xdut.xcore.xmfn` are summed as `xdut.xcore.xmf`, and the 20 units of `xdut.xcore.xrfp_N` and `xdut.xcore.xrfn_N` as `xdut.xcore.xrf`, while `xdut.xbias.xmp` keeps its name. Note that pairs whose names carry no side letter are not summed, so the input pair stays as `xdut.xcore.xin.xma` and `xdut.xcore.xin.xmb` and the booster pairs as `xdut.xbp.xm1` and `xdut.xbp.xm2`, and the two inverter devices `xi1n` and `xi1p` of the CMFB are summed as one role although they are not two sides. The role summary is printed only and not written to a file.

The shares must sum to the bench's input-referred noise power within 1 %. The command exits with 1 when they do not, when ngspice is missing or fails, and when the raw file, one of its vectors or one of the two frequencies is missing or unreadable. It also exits with 1 on a noise vector that it cannot name, which is a vector of a device kind other than mosfet, resistor and diode, an unknown generator, a device that is not in the netlist, and a companion whose name gives no res_xhigh_po of the netlist or more than one.

Beside the breakdown, the command works out the noise of the signal path by hand. The same run first takes the operating point of the network and writes gm, gds, gmbs, id, vgs, vds, vbs, w, l and m of every device of the signal path, and the resistance of every degeneration unit, to `op.raw`. A res_xhigh_po is read from the plain resistor `Rn` of its companion, and any other kit resistor as the drop from its source to its body over the unit's own current, because ngspice's `[resistance]` is the value at the nominal temperature. The signal path is the input pair (`xdut.xcore.xin.xma`, `xdut.xcore.xin.xmb`), the folding sources `xdut.xcore.xmfp` and `xdut.xcore.xmfn`, the cmc-steered sources `xdut.xcore.xmfcp` and `xdut.xcore.xmfcn`, and the top sources `xdut.xcore.xmtp` and `xdut.xcore.xmtn`. A source's degeneration is every kit resistor between its source and body nets, in parallel, all of one family.

A device's drain noise is 4kT·γ·gm plus a flicker term. Here gm is the operating-point value, and γ = S_thermal/(4kT·gm) comes from the tables at the device's L, VGS, VDS and VSB at the corner. The flicker term is the tables' density at 1 Hz times the device's whole width, divided by f raised to the tables' flicker exponent. A resistor adds 4kT/R. The boosted cascode holds each drain at AC ground, so a source degenerated by Rs passes i_d/(1 + G·Rs) of its own noise current and G·Rs/(1 + G·Rs) of its resistor's, with G = gm + gmb + gds. The input-referred density is vn² = (S_p + S_n)/gm1², where S_p and S_n are the summed output noise currents of the two sides and gm1 is the mean operating-point gm of the input pair.

The hand formula leaves out the cascodes, the boosters, the kit's own head noise of a res_xhigh_po in the signal path, and every other device (the tail, the bias, the CMFB and the clamp diodes). The command prints their shares of the bench's noise power from the breakdown. In the runs of `tests/test_noise.py` on the hand-sized design these came to at most 2.5 % at 100 kHz: boosters 1.25 % to 2.17 %, heads 0.25 % to 0.31 %, and cascodes under 0.01 %.

The command prints the hand total, the bench's figure, their ratio and the sizer's prediction at 100 kHz and 10 Hz, then the hand terms by role beside the bench's figures for the same devices, followed by the groups left out. The prediction is the corner's row of `build/ota/predicted.csv` (or `--predicted FILE`). When that file is missing, the command says so and carries on, and it stops before its run when the file is garbled or holds no row or two rows for the corner. It writes `hand.csv`, with one row for each device and each resistor group and a last row `total`:

| column | meaning |
|---|---|
| `device`, `role`, `side`, `kind`, `units` | instance path (a resistor group without its unit number), role, side `p` (driving `outp`) or `n`, `mosfet` or `resistor`, and the number of parallel units |
| `l_um`, `w_um`, `vgs_v`, `vds_v`, `vsb_v`, `id_ua`, `gm_us`, `gds_us`, `gmb_us` | operating point as magnitudes, with the whole width |
| `r_ohm` | parallel value of the degeneration |
| `gamma` | the tables' thermal coefficient at the bias |
| `gain` | current gain from the device or resistor to the drain of the source |
| `vn_100k_nv`, `flicker_100k_pct`, `bench_100k_nv` | the term's input-referred density, its flicker part in % of its power, and the bench's density for the same devices |
| `vn_10_nv`, `flicker_10_pct`, `bench_10_nv` | the same at 10 Hz |

The hand total must agree with the bench within 15 % at 100 kHz, as a density. The command exits with 1 when it does not, after printing and writing `hand.csv`, and when the operating point lacks a figure, a signal-path device is missing, is of a kind the tables do not hold, has no degeneration or has a bias outside the tables, or the tables are missing. The 10 Hz figures are printed but not held to a tolerance.

Note that ngspice gives no thermal noise for the body of sky130_fd_pr__res_xhigh_po, because the kit writes the body as a resistor whose value depends on its own voltage, which ngspice treats as a noiseless behavioural source. Only the heads' noise is seen. In the run of `tests/test_noise.py` at tt, one res_xhigh_po_0p69 of l = 9.2 µm (29.0 kΩ) shows 1.75 nV/√Hz where 4kTR gives 21.93 nV/√Hz. A plain resistor of the kit resistor's value in parallel with a noiseless conductance of -1/R adds the missing noise without moving the operating point. The same tests check the companion, and fail when a kit update adds the body noise, in which case the companions must be removed from the noise bench.

## Benches

The benches in `benches/` are plain ngspice decks that the sign-off runs at the corners of their rows. Each instantiates the cell that it measures as `xdut` and prints its figures as `name = value`.

| bench | figures |
|---|---|
| `openloop.sp` | `gain_db`, the differential gain at 1 Hz with a DC servo on the input |
| `noise.sp` | `vn_100k_nv` and `vn_10_nv`, the input-referred density in nV/√Hz |
| `supply.sp` | `idd_ua`, the quiescent current from `vdd` |
| `offset.sp` | `vos_mv`, the input offset of one mismatch sample |
| `tail.sp` | `tail_pct`, the current of the drawn input stage's tail against the 150 µA that its bias diode asks |
| `cmfb.sp` | `ocm_err_mv` and `ocm_ripple_mv`, the output common-mode error under running clocks, 40 µs after `cmc` starts 50 mV away from its equilibrium |
| `powerup.sp` | `start_err_mv` and `start_idd_ua`, the output common-mode error and supply current 35 µs after a 5 µs supply ramp with the clocks running |
| `loop.sp` | `pm_deg`, the lower phase margin of the transfer and hold phases, with `pm_transfer_deg`, `pm_hold_deg`, `ugf_transfer_mhz`, `ugf_hold_mhz` and `lower_in_hold` (1 when the hold phase has the lower margin) |
| `cmloop.sp` | the same figures for the common-mode loop through the switched-capacitor CMFB |
| `swing.sp` | `swing_vpp`, the span of differential output around zero over which the incremental gain stays at or above 80 dB, and `gain_edge_db`, the lower of the gains at +0.8 V and -0.8 V |
| `boost.sp` | `gain_n_db`, `gain_p_db`, `ugf_n_mhz` and `ugf_p_mhz`, each booster's open-loop gain at 1 Hz and crossover into the cascode gates that it drives |
| `boostcm.sp` | `cm_pm_n_deg`, `cm_pm_p_deg` with `cm_ugf_n_mhz`, `cm_ugf_p_mhz`, the margin and crossover of each booster's own common-mode loop |
| `settle.sp` | `settle_ns`, the slower of `settle_up_ns` and `settle_down_ns`, the time from the start of the transfer phase until a 0.5 V charge packet stays within 0.5 mV of its value at the end of that phase, and `settle_err_mv`, the larger distance of that end value from charge conservation |
| `count.sp` through `python -m reiterativesizer.count` | `vcount_err_mv`, the larger distance of the two full-scale conversions from Eq. (2) after the zero-input conversion's distance, with each conversion's `vcount_*_mv`, `eq2_*_mv`, `dist_*_mv` and `dsum_*` (`neg`, `zero`, `pos`) |
| `boostloop.sp` | `pm_deg`, the lower margin of the two local loops (booster, cascode gate, cascode source, booster input) in the hold phase, with `pm_n_deg`, `pm_p_deg`, `ugf_n_mhz`, `ugf_p_mhz` and `lower_in_p` (1 when booster P's loop has the lower margin) |

Two kit hazards are handled by files that `reiterativesizer render` writes beside the netlist from the rendered resistors, so they follow every design change.

- ngspice gives no thermal noise for the body of sky130_fd_pr__res_xhigh_po. The noise bench includes `netlist/ota_resnoise.spice`, which places across every kit resistor a plain resistor of the kit resistor's value, computed from the kit's own sheet-resistance, head and width parameters of the corner, in parallel with a noiseless conductance of -1/R. The pair adds 4kT/R at the corner's temperature and moves neither the operating point nor the gain.
- The kit's res_xhigh_po body resistance turns negative about 100 V beyond the rails, so ngspice's operating-point search can settle with a resistor end or body node at kilovolts, with the boosters and the common-mode loop latched. Every bench that needs an operating point includes `netlist/ota_clamps.spice` (or `netlist/ota_clamps_loop.spice` for the two OTAs of the loop benches), which holds each resistor end and body node between the rails with two diodes. `tests/test_render.py` holds the current of every one of them under 1 nA at the supply bench's operating point at the three corners, and records the kilovolt point that the swing bench reaches without them at ss_hot.

The loop and cmloop benches place the OTA in the integrator network of the paper's Fig. 1 as static capacitors, once in each phase. In the transfer phase (`phi2` high) C2 = 1 pF runs from each virtual ground to ground and C1 = 2 pF, two unit cells of C2, from each output to the opposite input. In the hold phase (`phi1` high) C2 is switched out. Each output carries 0.5 pF. The loop gain is found by Tian's double injection, a voltage source in series and a current source into the OTA side, in two AC runs whose results are combined as T = (2(AD - BC) - A + D)/(2(BC - AD) + A - D + 1). The loop bench injects in differential mode at the outputs, and the cmloop bench in common mode between the outputs and the sense inputs `cmsp`, `cmsn`. Both hold the OTA's operating point through `benches/integrator.inc`, and write the loop gain of each phase with `wrdata` into their run folders.

The swing bench steps the servo's target outwards from zero in 20 mV steps on each side and takes the gain by AC at 1 Hz at each step, until the gain is under 80 dB and the step is past 0.8 V. It writes every step into `swing.dat`. Each edge of the reported span is interpolated in dB between the last step that holds 80 dB and the first that does not. A step whose operating point misses its target by more than 1 mV ends that side at the step before it. The bench sets `vntol` to 1 nV, because the servo holds the input to microvolts and the default tolerance would leave the gain up to 0.1 dB off.

The settle and count benches place the OTA in the switched-capacitor integrator of the paper's Fig. 1, from `benches/clocked.inc`: C2 = 1 pF samples the input between its bottom plate and its top plate, which sits at the input common mode (0.15 V) in phase 1 and on the OTA's input in phase 2, where the bottom plate takes +Vref or -Vref by the decision. C1 = 2 pF is two unit cells of C2 from each output to the opposite input, and each output carries 0.5 pF. The switches are transmission gates of nfet_01v8 and pfet_01v8, small (1 µm) at the top plate and wide (10 and 20 µm) at the bottom plate, and the top plate's switch opens 3 ns before the bottom plate's in both phases (bottom-plate sampling). With 2 and 4 µm everywhere the near-ideal stand-in of `tests/test_clocked.py` read 0.26 mV of count error in a run outside the tests, because the charge that the top plate's switch injects as it opens then depends on which reference the bottom plate takes; with these sizes the test reads 0.03 mV. The clock is 1.42 MHz with 10 ns of non-overlap and 1 ns edges, the OTA's own `phi1` and `phi2` are the same phases, and four reset periods, with the outputs together and both inputs on 0.15 V, start the state at zero. The bottom plates' common mode is 0.9 V and Vref is 0.8 V differential. Only the sources, the clock and the bench comparator are ideal.

- The settle bench gives the integrator three steps from the reset, -0.25 V, +0.5 V and -0.5 V, and judges the second (upward) and the third (downward). A step still more than 0.5 mV from its end value in the last 20 ns of its phase prints no settling time. It writes the output, the folding nets and the booster outputs into `settle.dat`, which `make plots` draws.
- The count bench runs 64 counting steps from the reset at -(63/64)·Vref, 0 and +(63/64)·Vref. The bench comparator takes the sign of the state in phase 1, with 10 mV of offset so that it decides cleanly on the zero state that the reset leaves, and holds it through phase 2. Each conversion prints its decisions (`decision K D`), V_count in the following phase 1 and Eq. (2) on those decisions with C2/C1 = 1/2. The sign-off runs `python -m reiterativesizer.count` as a command bench, which writes the three conversions as decks of their own with the sign-off's header and netlist, runs them at once, and combines them into `vcount_err_mv`.

The booster benches build the amplifier from its cells (`ota_core`, `ota_boostn`, `ota_boostp`, `ota_bias`, and `ota_cmfb` in boostloop), because a net inside `ota` cannot be cut and the sign-off drops a deck's own copy of `ota`. The load capacitors of `ota` and a copy of each booster whose common-mode loop is open between its diode (`cmb`) and the gates of its steered devices (`cmg`) come from `netlist/ota_parts.spice`, which `reiterativesizer render` writes from the same design. Both benches hold the amplifier's operating point as the loop benches do, with a servo on the differential input and `cmc` at the CMFB's equilibrium through 1 GH. The top cell's wiring is not in these networks.

- The boost bench holds each booster's inputs at the nodes that it senses through 1 GH and drives them through 1 F, so the booster works at its own operating point with its local loop open at every frequency of the sweep.
- The boostcm bench keeps the boosters in place in two amplifiers and breaks one booster's common-mode loop in each with Tian's probe between `cmb` and `cmg`. It is a deck of its own, because with a damaged booster the three amplifiers together found no operating point at tt where each alone did.
- The boostloop bench places two amplifiers in the hold-phase network of the loop bench (C1 alone in feedback and 0.5 pF on each output, `phi1` high) and breaks one local loop in each with Tian's probe in differential mode, the voltage in series towards the cascode gates and the current into the booster's outputs.

The boostcm and boostloop benches take the phase at the crossover wrapped into one turn, because the 1 GH holds resonate with the gates far below the crossover and throw an unwrapped phase by 360 degrees. The rows `boost_n_gain` and `boost_p_gain` hold each booster's gain at its sized gain less 3 dB where the sizer puts it lowest (61.2 dB and 73.0 dB, from the predictions of 64.2 and 76.0 dB at ss_hot), so that a booster that loses its tail fails there. Set them again after a resize that moves those predictions. `boost_loop_margin` holds the lower local-loop margin at 60 degrees. The crossovers and the common-mode margins are stretch rows. A crossover that a damaged booster never reaches leaves only that figure unprinted (`may_fail` in `signoff/ota.toml`).

The booster-tail fault is planted by `tests/faults/booster_n_tail.patch` and `tests/faults/booster_p_tail.patch`, which cut one booster's tail device to a tenth of its width in `design/ota.toml`, and `make rerender` renders the damaged netlist without sizing. Six `[[fault]]` entries in `signoff/ota.toml` judge, for each booster, its own gain row, `gain_edge` and `dc_gain` on the schematic. `doc/design_review.rst` (finding 4.3) puts their figures beside the hand estimate.

The stretch row `ugf` prints the transfer-phase crossover of the loop bench, which is the unity-gain frequency that the sizer predicts. The row `gain_edge` holds `gain_edge_db` at 95 dB or more, the gain that the count row needs over the whole swing. It is binding, so that the fault entries of a damaged booster can catch a loss of a few dB there, which the centre gain of about 130 dB would never show.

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

Note that the benches take `ota_resnoise.spice`, `ota_parts.spice` and `ota_clamps*.spice` from `netlist/`, whatever `-D netlist=` says, because the sign-off substitutes `[vars]` only in its own paths. A variant whose resistors differ from the committed design must therefore be rendered into `netlist/` for the sign-off's runs. The project's own commands (`bench`, `study-tc`, `noise`) take those files from their `--netlist` folder.

## Behavioural loop

`reiterativesizer residue` (run by `make` after the sign-off) models the extended-counting converter of the paper's Section 2.1 around the amplifier that the sign-off measured, and shows which of its errors the counting steps N divide. The counting mode runs step by step: the comparator takes the sign of the state, and each transfer moves C2/C1 of the input less the decision times Vref into the state, while the amplifier's finite gain A loses (C2/C1)/A of the state in each step and a settling shortfall takes the same fraction from each transfer. The extended conversion is a quantiser of `converter.extended_bits` over the state's range, ±(C2/C1)·2·Vref, plus an error ε(V_count) of `converter.epsilon_lsb` of its steps at the ends of that range, cubic between. The digital output is Eq. (5). The settings come from `[converter]` and `[network]` in `spec/ota.toml`.

The amplifier at each corner is the swing bench's gain curve (`swing.dat` in the sign-off's run folder), taken at the state's own level, which matters because the centre gain would understate the leak about 35 times, and the settle bench's `settle_error` row of `values.csv`, read as a shortfall of settle_err/0.5 V of every transfer. The extracted figure is taken where the sign-off has one, else the schematic's, and the table names which. A missing or garbled figure stops the command with the words `run make`.

For each corner and N the command sweeps `converter.inputs` inputs over ±(N - 1)/N of Vref and prints two terms apart, each at the input where it is largest:

| column | meaning |
|---|---|
| eps term, Eq. (6) | the error that ε leaves in the digital output, and (C1/C2)·ε/(N·Vref) of Eq. (6) at the same input |
| gain term, by hand | the counting mode's error from the amplifier's gain and settling, and its magnitude by hand: mean(V)/(A·Vref), which N does not divide, plus the shortfall's ratio error on V_count, which it does |
| at input, gain there | the input of the worst gain term in units of Vref, and the gain at the mean state that it visits |

Errors are in LSB at 16 bits, and at 18 bits for the largest N. A row whose gain term passes one LSB is marked `over 1 LSB`. The rows are written to `build/residue/residue.csv`, and `make plots` draws both terms against N as `build/plots/residue.png`.

With a flat gain of 85 dB the gain term reads 1.36, 1.37, 1.37 and 1.37 LSB at 16 bits for N = 64 to 512 over the full range, and 1.36, 0.91, 0.91 and 0.91 LSB at an input of 63/64 of Vref, where the design review's leaking integrator gave the latter figures (`residue.terms` at a flat gain, run by hand on commit 3ad19f4). The tests hold the ε term against Eq. (6) by hand at all four N, the gain term against mean(V)/(A·Vref) by hand at 85 dB, and the flat gain at which N = 64 reaches one LSB at 16 bits (87.67 dB) on both sides.

## Device tables

`make tables` sweeps sky130_fd_pr nfet_01v8, pfet_01v8 and pfet_01v8_lvt at every corner of `signoff/ota.limits.toml`, with the process, supply and temperature read from that file. Each sweep loads its corner's section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, written out as the section's own includes, because ngspice takes several seconds to read a whole `.lib` file. The tables hold one finger of W = 5 µm, so the sizer sizes in fingers of 5 µm.

| axis | values |
|---|---|
| L | 31 values from 0.15 µm to 8 µm: the edges of the kit's model bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 µm) and geometric steps of at most 1.15 inside each bin. pfet_01v8_lvt has no bin under 0.35 µm and a bin edge at 1.5 µm, so its 23 values run from 0.35 µm with 1.5 µm in place of 1.52 µm |
| VDS | 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2 and 1.5 V |
| VSB | 0, 0.2, 0.4 and 0.6 V |
| VGS | 0 V to the corner's supply in 10 mV steps |
| VGS of the noise runs | 0.1 V to the supply in 50 mV steps |

The pfet axes are magnitudes (VSG, VSD and VBS). Every extensive quantity is stored per µm of width.

| column | meaning |
|---|---|
| `id_per_um`, `gm_per_um`, `gds_per_um`, `gmb_per_um` | drain current and conductances |
| `gbd_per_um` | the drain junction's conductance, which loads a boosted output at the 10 GΩ level that the cascodes reach |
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
| `figures(l, vgs, vds, vsb=0)` | every column of both tables at one bias, by name |
| `sweep(quantity, l, vds, vsb=0)` | one DC column over VGS |
| `vgs_for(gm_id, l, vds, vsb=0)` | the VGS that gives a gm/ID, above the weak-inversion peak |
| `at_gm_id(quantity, gm_id, l, vds, vsb=0)` | one column at the VGS of a gm/ID |
| `width_for(current, gm_id, l, vds, vsb=0)` | the width in µm that carries a current at a gm/ID |

Interpolation is linear in log L, VDS, VSB and VGS, and in the logarithm of every positive quantity. The columns of a table stand on the last axis of one array, so `figures` takes every column in one interpolation, and `sweep` interpolates a whole VGS column over L, VDS and VSB at once. Both keep what they computed, because the sizer asks for the same bias many times over. `figures` gives exactly what `at` gives column by column, and the tests hold the two within 1e-12 at three biases. A bias outside the grid, a gm/ID that the curve does not reach, a missing or damaged table, a table of other conditions, a corner outside the specification and another kit all raise `TableError`. Between grid points the model bins make L the least smooth axis. A one-off ngspice scan of 161 lengths at tt, made outside the repository while the grid was chosen (VGS = 0.7 V for nfet_01v8 and 0.8 V for pfet_01v8, VDS = 0.75 V), set against interpolation on the grid, found errors of ID, gm or gds of up to 10.7 % for nfet_01v8 between 0.15 µm and 0.25 µm, 5.9 % between 0.5 µm and 0.574 µm, 2.8 % between 0.25 µm and 0.5 µm and 0.8 % above 0.574 µm, and at most 3.5 % for pfet_01v8. Choose L on the grid where it is short.

`make plots` draws gm/ID against ID/W, gm/gds and fT against gm/ID, and the flicker noise at the gate at 100 kHz against gate area (at gm/ID = 12), for each device and corner, as `build/plots/tables_CORNER_DEVICE.png`.

## Layout

`python -m reiterativesizer.layout design/ota.toml build/gds` draws cell `ota_input`, the input pair with its tail. The pair is a common-centroid array (ABBA over BAAB) of four-finger units that share their source diffusion, with a dummy finger at each row end, inside an n-tap guard ring on the common source. The tail sits in its own n-well on `vdd`, and a p-tap ring on `vss` surrounds both. Every port is labelled on metal.

The supply and the common source carry the tail's whole current, so they are drawn wide. The tail's sources and drains are strapped in met2 over the upper and lower halves of its fingers, with four vias on every stripe. `vdd` enters on the axis from the top edge of the cell in a 4 µm met3 column, which lands on the upper strap (about 7 µm wide on the sized design) with an array of via2 and alone ties the tail's n-tap ring, where it crosses the ring's top side. It carries the `vdd` label at the top edge. The lower strap drops `cs` into both pair rows and into the middle tap bar of the pair's ring through six met3 columns, one at the middle of each sixth of the rows, with two via2 at every crossing. The columns sit in pairs at ±x, so the routing stays symmetric under the half turn that swaps `inp` and `inn`. The middle tap bar is strapped in met1 between the row ends.

The templates, grids, placement, routing and vias are laygo2's, on the project's own SKY130 layers, rules and grids in `src/reiterativesizer/tech.py`. laygo2's GDS exporters need gdspy and drop text labels, so a small exporter in `src/reiterativesizer/layout/export.py` writes the GDS with gdstk instead. The generator refuses an input finger count that is not a multiple of 8, an odd tail finger count and a tail finger too narrow for two straps. DRC, LVS and extraction are the sign-off's.

### Folding and top arrays

The same command draws `ota_fold` and `ota_top`, and `--cell NAME` draws one cell alone. Both generators read their devices and resistors from the design file, so a resize redraws them.

| cell | transistor rows | resistor array | size |
|---|---|---|---|
| `ota_fold` | 10 rows of folding sources (15 fingers a side a row, 5 × 4 µm), one row of cmc-steered sources in the middle (15 a side), one row of nfet cascodes on top (13 a side, 5 × 0.5 µm), in a p-tap ring on `vss` | 22 res_high_po_1p41 of 23.12 µm and 2 dummies | 145.7 × 114.6 µm |
| `ota_top` | 6 rows of top sources (23 a side, 5 × 2 µm) and 2 rows of pfet_01v8_lvt cascodes (52 a side, 5 × 0.5 µm), in an n-well with an n-tap ring on `vdd` | 12 res_high_po_1p41 of 28.35 µm and 2 dummies, on the substrate | 124.3 × 95.6 µm |

Every row holds as many fingers of side p as of side n. Its left half is a run of islands of about six fingers with the sides alternating, and its right half is the mirror image of the left with the sides swapped, so the two sides are interdigitated and the row is mirrored about the cell's vertical axis. Each row starts with the other side than the row below, so both sides share their centroid. The islands are separate diffusions, because each side has its own source net, and a one-finger dummy with its gate and stripes tied to the ring sits at each row end. A group is split into the fewest equal rows that stay under 150 µm.

Sources and drains are strapped to met2 tracks over the fingers, and the two sides' tracks swap heights from row to row so that both see the same neighbours. Gates go up to met2 tracks above each row. met3 columns at mirrored positions join the rows, land on the resistor lines and carry every port but the supply to the top edge, where it is labelled on met3.

The resistors stand in one array below the rows, with the sides interleaved and mirrored in the same way (the cmc-steered pair next to the axis) and a dummy at each end whose two heads are tied together. The far heads rise in met1 to one met2 line a net. The near heads sit on a 1.8 µm met2 strap, which is fed on the axis from the supply pin, so the two sides see the same drop. In `ota_fold` the pin is on the bottom side of the p-tap ring, and the strap meets the ring only there, because Magic extracts the substrate as one node and taps along the strap would short its drops. In `ota_top` the `vdd` pin sits on the axis under the resistors, the n-tap ring's `vdd` comes down to it in met4 over the array and meets the strap only at the pin, and the p-tap ring around the cell ties the substrate under the resistors to `vss`.

The generators refuse, naming the design key, a finger count a side that does not split into at most 16 equal rows under 150 µm, a resistor array wider than 150 µm, cmc-steered sources or resistors of another size than the main ones, a model that the cell cannot draw, and a missing or garbled design file.

The benches `foldfeed` and `topfeed` (`python -m reiterativesizer.sides fold|top`, command benches of the sign-off) hold the supply ends of each array. At each corner they run the OTA's operating point on its schematic, hold every port of the sign-off's extracted cell at its voltage there, and read the supply end of every resistor from the cell's own operating point. `sides_uv` is the difference between the two sides' mean supply ends, the larger over main and cmc-steered resistors, because equal resistors in parallel share their current by the mean. `drop_mv` is the largest drop from the pin to a resistor's supply end. Both are scaled by 1.3 for the metal at 125 °C, because Magic writes wiring resistors without a temperature coefficient. A dummy resistor (both ends on the supply) is left out, and a missing subcircuit, side or printed voltage, an unreadable line and a failed run are errors that print no figure.

The sign-off's figures, from `.ci/run` on a clean clone of commit 67986f4 (limits 10 µV for `fold_sides_uv` and 20 µV for `top_sides_uv`, the drops are stretch rows):

| corner | `fold_sides_uv` | `fold_array_drop_mv` | `top_sides_uv` | `top_array_drop_mv` |
|---|---|---|---|---|
| tt | 0.0050 µV | 0.327 mV | 0.0028 µV | 0.262 mV |
| ss_hot | 0.0044 µV | 0.354 mV | 0.0026 µV | 0.282 mV |
| ff_cold | 0.0064 µV | 0.329 mV | 0.0034 µV | 0.265 mV |

At tt the main resistors' ends of `ota_fold` sit 0.23 mV above the pin on average, unscaled, where the feed and the strap account for about 90 µV by hand, so the rest lies in the vias and contacts of the heads, which all carry the same current. The strap alone makes the spread between a side's ends, and `tests/test_sides_hand.py` holds it against a hand sum of the strap's squares: 73.9 µV by hand against 73.3 µV simulated for side p of `ota_fold` at tt.

### Core

`ota_core` places `ota_fold`, the input stage and `ota_top` on one vertical axis, from the bottom up, and wires them. It is written as a GDS cell that references the three cells unrotated, and the sign-off flattens it. Its size on the sized design is 145.7 × 254.2 µm.

| nets | wiring |
|---|---|
| `fp`, `fn` | the input stage's drain exits, at its right and left edges, run in met3 beside it down to a met2 track of the channel above `ota_fold`, which meets the arrays' `fp` and `fn` columns |
| `outp`, `outn` | the output columns of `ota_fold` rise through the channel to met4, which crosses the input stage to the output columns of `ota_top`; those run down to its bottom edge for that |
| `bn_p`, `bn_n`, `vbnf`, `cmc` | the columns of `ota_fold` end on channel tracks that reach the core's edges, side p to the right and side n to the left |
| `vdd` | the input stage's feed column crosses the gap to the `vdd` pin of `ota_top`, and the core's `vdd` port is that column in the gap, on the axis |
| `vss` | the pin of `ota_fold`, on the axis at the core's bottom edge |
| `inp`, `inn`, `vbp`, `qp`, `qn`, `bp_p`, `bp_n`, `vbpt` | the sub-cells' pins, extended to the core's edges or labelled where they reach its top edge |

Side p's columns stand right of the axis in both arrays, because the input stage drives `fp` from its right edge. The generator refuses an input stage too wide to leave room for the folding nets beside it.

`ota_core` is not in the sign-off yet. The booster benches instantiate `ota_core`, so once it is drawn there they simulate its full extraction with R and C (127137 resistors and 1120 devices), and in a `make` run on commit 58cdd68 none of the nine runs of `boost`, `boostcm` and `boostloop` had left the operating point's gmin stepping after 28 to 62 minutes on one core each, when the run was stopped. With `.options klu` added to a copy of its deck, `boostloop` at tt alone finished in 18 minutes on one core (63.7 degrees), which CI cannot afford either. The core enters the sign-off with the reduced netlist (see `signoff/pending`). Until then its drawing is checked by the ring check in `make layout` and was clean in DRC and LVS in a run of the sign-off outside CI (`signoff run signoff/ota.toml --only drc,lvs,pex` with the core's layout listed, commit 58cdd68).

`python -m reiterativesizer.sides core` measures the side rows on the extracted core, the largest drops, and `tail_feed_mv`, the mean drop from the core's `vdd` port to the tail's sources, scaled by 1.3 like the rest. In that run outside CI (`signoff sim signoff/ota.toml corefeed --corner tt`) it gave 0.0061 µV between the folding sides and 0.0048 µV between the top sides, drops of 0.327 mV and 0.422 mV, and 0.323 mV for the tail's feed. The top array's resistors drop more here than in `ota_top` alone (0.263 mV), because the core's `vdd` port is the feed column in the gap below `ota_top`, which also carries the tail's current.

### Extraction and wiring

The sign-off extracts every drawn cell with wiring resistance and capacitance, because `parasitics = "rc"` is set in `[library]` of `signoff/ota.toml`. The sign-off's default extracts capacitance only, which hid a 2.9 mV drop in the tail's supply feed that cost the tail 4 % of its current at ss, -40 °C and 1.62 V (`doc/design_review.rst`, finding 4.7). Note that a `[[cell]]` entry must not set `parasitics = "c"`, and a test holds this.

`reiterativesizer wiring` reads the sign-off's extracted netlist of `ota_input` and prints three paths. For each, 1 A enters evenly at the terminals where the path starts (one share a finger) and leaves evenly at the terminals where it ends. The figure is the mean voltage of the start terminals less that of the end terminals, which is the drop that the fingers see on average when they share the current equally. The command prints it with its drop at the tail's design current from `design/ota.toml`.

| path | net | from | to |
|---|---|---|---|
| feed | `vdd` | the `vdd` port | the tail's sources |
| common source | `cs` | the tail's drains | the input pair's sources |
| well and ring | `cs` | the input pair's sources | the input pair's bodies |

The feed is the path that costs the tail current, because a drop there comes off the tail's VSG. A drop in the common source only takes VSD from the tail, which has about 0.3 V of it at ss, -40 °C and 1.62 V. The bodies carry only junction leakage, so the third figure is the resistance of the well tie rather than a drop that occurs. A netlist without wire resistance on a path's net, a path with no resistive connection, a line that cannot be read and a missing file are errors. The figures of the sized design, with `vdd` fed on the axis, printed by `reiterativesizer wiring` on the extraction of a `make` run on commit 58cdd68, are:

| path | R | drop at 150 µA |
|---|---|---|
| feed | 1.67 Ω | 0.25 mV |
| common source | 2.55 Ω | 0.38 mV |
| well and ring | 2.17 Ω | 0.33 mV |

The feed read 2.40 Ω (0.36 mV) while `vdd` entered at the left edge. The operating point of the extracted `ota_core` (`python -m reiterativesizer.sides core`, see Core) puts the tail's sources 0.248 mV below the core's `vdd` port on average, unscaled, where the wiring report gives 0.250 mV from the input stage's own `vdd` pin, a few micrometres below that port, at the design current.

### Ring check

After drawing, `make layout` checks that the input pair of every cell in `RING_CELLS` (`ota_input` and `ota_core`) sits inside a closed n-tap guard ring. The check is a KLayout script that reads nothing but the GDS file, so it judges the drawn shapes rather than the generator's intent. You can run it on any cell with the Python that has the `klayout` module (`PYTHON_EXE`, by default `/opt/eda/bin/python`):

    $PYTHON_EXE checks/ring_check.py build/gds/ota_input.gds ota_input

The cell is flattened first, so the pair may sit in a subcell. The check follows the met2 labels `inp` and `inn` (text on 69/5 or 69/16) down through the vias and contacts to poly, and takes every pfet gate (poly over diffusion in n-well under psdm) on those nets as a finger of the pair. Every other pfet gate on the same diffusions is added, which brings in the dummies at the row ends. The ring is tap under nsdm inside n-well, and the check passes when one piece of it holds all these gates in its holes. The middle tap bar of `ota_input` splits the ring into two holes, one a row, which is allowed.

The last line printed is `ring check: CELL: pass (...)` with exit status 0, or one of the following with status 1.

| message | cause |
|---|---|
| `no n-tap ring around the pair` | no n-tap reaches over the pair |
| `the n-tap ring around the pair is open, a gap leaves ...` | the ring spans the pair, but a gap leaves gates inside its outline outside its holes |
| `the n-tap ring leaves N of M pair gates out` | a closed ring holds only some of the gates |
| `the ring around the pair is p-tap ...` | the ring over the pair's n-well is tap under psdm |
| `no pair found (...)` | a label is missing, or no pfet gate is on its net |
| `no file ...`, `no cell ...`, `cannot read ... as GDS` | the input cannot be read |

A crash of the script also ends with status 1, and the make target fails when `PYTHON_EXE` names no program. Note that two separate rings, one a row, fail as a ring that leaves gates out, and that a pair drawn without its n-well reads as no pair. `tests/test_ring_check.py` draws small cases with gdstk, among them a gap of 0.27 µm (the diff/tap spacing), and checks a freshly drawn `ota_input`. It fails when `PYTHON_EXE` is unset. The planted faults `tests/faults/ring_missing.patch` and `tests/faults/ring_gap.patch` leave the ring out of `ota_input` and cut its top side, and `make layout` fails on each.

## Packages

The package needs numpy, scipy, pandas, jinja2, spicelib, laygo2, matplotlib and gdstk, pyyaml for laygo2, and pytest for the tests. All are installed from PyPI into `.venv` by `make`. gdstk stands in for gdspy, which laygo2's own GDS writer would need.

## Open items

`signoff/pending` lists every specification row that is not met yet and every cell, bench and fault that is not built yet, each with its reason. CI prints it after the sign-off verdict.
