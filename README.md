# tulip-drive

tulip-drive is a two-mode differential power-amplifier driver for the 865 to
923 MHz LoRa bands, built in IHP SG13G2 as the transmit macro of a sub-GHz
radio. It takes a 100 ohm differential signal and drives a 100 ohm
differential load. In high-power (HP) mode it delivers at least 10 dBm at
1 dB compression. In low-power (LP) mode segment B of the output stage is
switched off together with its share of the bias, so the DC power falls with
the output power.

```
          vddl 1.2 V                           vddh 3.3 V
             |                                     |
rfi_p --+--------+   +--------+   +-----------------------+   +---------+   rfo_p
        | imatch |---| predrv |---| core: seg A + seg B   |---| omatch  |---------
rfi_n --+--------+   +--------+   | LV CS, HV cascodes,   |   | tanks,  |   rfo_n
                         |        | replica bias          |   | CM traps|---------
                     +--------+   +-----------------------+   +---------+
 iref ---------------|  bias  |--------+      |
 en, hp --> ctrl --->| split  |               vcas <-- cbias (divider on vddh)
                     +--------+
```

## Results

These are the figures of `signoff run signoff/tulip.toml` as `.ci/run` runs
it, on a clean clone of this revision, with the table written by
`scripts/results_table.py` from that run. Every transistor bench simulates
the extracted core (Magic's extraction with each group of identical fingers
written as one single-finger device with m copies and every extracted
capacitor kept) and the schematics of the other blocks. Each row shows its
worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot),
and the mismatch rows come from 30 fixed-seed samples at tt. The model's
rows compare the model with the transistors that the model bench simulates
itself, and the logic's rows come from the RTL and the routed control logic.
Every compress figure comes from a step that changed by at most 0.05 dB
between its last two windows.

The run ends in SIGNOFF OPEN, not signed off. Every row of the
specification's lock is met. Two of the project's own rows are missed and
stand in `signoff/pending` with their figures and reasons:

- turnon_hv_drain and turnon_hv_gate: a drive switched on from zero at
  2 dBm puts up to 4.866 V across a cascode and 4.313 V from its drain to
  its gate at ff_cold in HP, before the limiter's integrator has left its
  rest. The resistive pre-driver's outputs sit below the level where the
  limiter's shunt clips at rest, so the first cycles are not clipped (the
  revision before read 4.101 and 3.269 V). Six attempts are recorded in
  `doc/attempts/fast_bound.rst`, two of them on this revision.

The pending list also holds one item that is not a row: the bound settles a
1 dB step in 11 to 16 cycles where the swing first crosses its threshold,
against an aim of 8 (bound_settling, from the held-sweep record of the
revision before, not rerun). The run's four planted faults are caught, and
the core's own configuration, `signoff/tulip_core.toml`, passes DRC, LVS,
its bench rows (core_balance, core_ratio_a, core_ratio_b) and its planted
layout fault and ends in SIGNOFF PASS. Stretch rows are printed and gate
nothing. The second harmonic's stretch goal of -50 dBc is missed.

The Margin column is the worst figure's distance to the nearer limit. The
design aims of this revision are a 1 dB point of at least 10.5 dBm and a
gain drop at 10 dBm of at most 0.7 dB at every corner, supply end and band
edge, and at most 3.45 V across any sg13_hv device at 3.6 V. The gain drop
aim is met at 915 MHz (0.64 dB at worst, ss_hot with vddh 3.0 V) and missed
at ff_cold, 865 MHz and 3.0 V (0.79 dB, a band edge that the rows judge
for the 1 dB point only). The 1 dB point aim is missed at
ff_cold with vddh 3.0 V and vddl 1.08 V (10.39 dBm at 915 MHz, 10.09 dBm
at 865 MHz), where the limiter holds only 1.19 to 1.20 V of drain swing.
The stress aim is missed at tt, ss_hot and ff_cold (3.45 to 3.47 V) and at
ff_hot (3.53 V). The output network passes 0.697 (ff corners) to 0.716 (ss
corners) of the drains' power to the balun port at 915 MHz, against a
design aim of 0.7. K is least at 4.5 to 4.7 GHz in HP (48.6 at ff_cold), and
with mismatch off the two drains differ by 0.08 to 0.09 dB at 915 MHz in HP
(sparam, net_eff, k_min_ghz, drain_ratio_db).

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| High-power small-signal gain, lower of 868 and 915 MHz | at least 15 | 16.83 | 1.83 | dB | ss_hot mode=1 | 16.83 | 21.349 | met | extracted core, other blocks schematic |
| Input reflection, worst over 865 to 923 MHz, both modes | at most -10 | -11.972 | 1.972 | dB | ff_cold mode=1 | -24.383 | -11.972 | met | extracted core, other blocks schematic |
| Rollett K, least over 10 MHz to 10 GHz, both modes | at least 1 | 48.576 | 47.58 |  | ff_cold mode=1 | 48.576 | 204.71 | met | extracted core, other blocks schematic |
| High-power gain at 10 dBm output, below small-signal gain | at least -1, at most 1 | 0.64113 | 0.3589 | dB | ss_hot | -0.063468 | 0.64113 | met | extracted core, other blocks schematic |
| High-power output 1 dB compression point, typical corner | at least 10 | 11.651 | 1.651 | dBm | tt | 11.651 | 11.651 | met | extracted core, other blocks schematic |
| High-power output 1 dB compression point | at least 10 | 11.028 | 1.028 | dBm | ss_hot | 11.028 | 11.651 | met | extracted core, other blocks schematic |
| Low-power output 1 dB compression point, reported | no limit | 7.4404 |  | dBm | tt mode=0 | 2.7136 | 8.7608 | measured (stretch) | extracted core, other blocks schematic |
| Peak \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, drive up to 6 dB past high-power compression, and disabled | at most 1.65 | 1.5007 | 0.1493 | V | ss_cold vdd=3.6 | 1.435 | 1.5007 | met | extracted core, other blocks schematic |
| Peak \|Vgs\| or \|Vgd\| of any sg13_hv device, drive up to 6 dB past high-power compression, and disabled | at most 3.3 | 2.9319 | 0.3681 | V | ff_hot vdd=3.6 | 2.5557 | 2.9319 | met | extracted core, other blocks schematic |
| Peak \|Vds\| of any sg13_hv device, drive up to 6 dB past high-power compression, and disabled | at most 3.6 | 3.5311 | 0.0689 | V | ff_hot vdd=3.6 | 3.3972 | 3.5311 | met | extracted core, other blocks schematic |
| Low-power over high-power total DC power, each at 1 dBm output | at most 0.6 | 0.49571 | 0.1043 |  | ss_cold | 0.47271 | 0.49571 | met | extracted core, other blocks schematic |
| High-power quiescent power, both supplies | at most 80 | 77.095 | 2.905 | mW | tt | 77.095 | 77.095 | met | extracted core, other blocks schematic |
| Bias settled within 2 percent after the supply ramp | at most 10 | 1.0359 | 8.964 | us | ss_cold | 0.75251 | 1.0359 | met | extracted core, other blocks schematic |
| Amplitude imbalance of the two halves' output currents, untrimmed, mean plus and minus three sigma | at least -0.3, at most 0.3 | 0.22457 | 0.07543 | dB | tt, 3sigma of 30 samples | -0.01113 | 0.22457 | met | extracted core, other blocks schematic |
| Second harmonic at the balun 50 ohm port, every sample | at most -40 | -41.683 | 1.683 | dBc | tt sample 8 | -43.47 | -41.683 | met | extracted core, other blocks schematic |
| Second harmonic at the balun 50 ohm port, every sample | at most -50 | -41.683 | -8.317 | dBc | tt sample 8 | -43.47 | -41.683 | missed (stretch) | extracted core, other blocks schematic |
| Model small-signal gain less transistor gain, larger error of 868 and 915 MHz | at least -0.5, at most 0.5 | 0.051031 | 0.449 | dB | ss_hot | -0.024132 | 0.051031 | met | model against the extracted core, other blocks schematic |
| Model two-tone IM3 at 4 dBm per tone, high-power mode | at most -30 | -34.566 | 4.566 | dBc | ss_hot | -53.192 | -34.566 | met (stretch) | model |
| Failed checks of the control logic bench and reset test | at most 0 | 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Worst setup slack of the routed control logic | at least 0 | 7.08 | 7.08 | ns | tt | 7.08 | 7.08 | met | routed layout of the stock flow |
| Worst hold slack of the routed control logic | at least 0 | 0.25361 | 0.2536 | ns | tt | 0.25361 | 0.25361 | met | routed layout of the stock flow |
| Routing violations of the control logic | at most 0 | 0 | 0 |  | tt | 0 | 0 | met | routed layout of the stock flow |
| Simulated extracted core's HP gain less the per-finger extraction's | at least -0.1, at most 0.1 | 2.5876e-05 | 0.09997 | dB | ss_hot | -8.0998e-11 | 2.5876e-05 | met | extracted core, merged against per finger, other blocks schematic |
| Peak \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, drive switched on from zero 6 dB past high-power compression in each mode, and LP to HP with that drive | at most 1.65 | 1.6056 | 0.0444 | V | ff_cold vdd=3.6 | 1.4774 | 1.6056 | met | extracted core, other blocks schematic |
| Peak \|Vgs\| or \|Vgd\| of any sg13_hv device, drive switched on from zero 6 dB past high-power compression in each mode, and LP to HP with that drive | at most 3.3 | 4.3134 | -1.013 | V | ff_cold vdd=3.6 | 2.7105 | 4.3134 | missed | extracted core, other blocks schematic |
| Peak \|Vds\| of any sg13_hv device, drive switched on from zero 6 dB past high-power compression in each mode, and LP to HP with that drive | at most 3.6 | 4.866 | -1.266 | V | ff_cold vdd=3.6 | 3.5765 | 4.866 | missed | extracted core, other blocks schematic |
| High-power output 1 dB compression point, vddh at 3.0 and 3.6 V with vddl at 1.08 V | at least 10 | 10.391 | 0.391 | dBm | ff_cold stressjob=0 vdd=3.0 vddl=1.08 | 10.391 | 12.049 | met | extracted core, other blocks schematic |
| High-power gain at 10 dBm output below small-signal gain, vddh at 3.0 and 3.6 V with vddl at 1.08 V | at least -1, at most 1 | 0.64113 | 0.3589 | dB | ss_hot stressjob=0 vdd=3.0 vddl=1.08 | 0.010829 | 0.64113 | met | extracted core, other blocks schematic |
| High-power output 1 dB compression point at the band edges, 865 and 923 MHz, vddh at 3.0 V and vddl at 1.08 V | at least 10 | 10.085 | 0.085 | dBm | ff_cold freq=865000000.0 stressjob=0 vdd=3.0 vddl=1.08 | 10.085 | 11.414 | met | extracted core, other blocks schematic |

HP output 1 dB point over the operating range, dBm (the CI run above,
compress runs of the main sweep, settled steps):

| Corner | vddh 3.0 V, vddl 1.08 V | vddh 3.6 V, vddl 1.08 V | 865 MHz, 3.0 V, 1.08 V | 923 MHz, 3.0 V, 1.08 V |
|---|---|---|---|---|
| tt | 11.24 | 11.87 | 10.99 | 11.25 |
| ss_cold | 11.40 | 12.05 | 11.20 | 11.41 |
| ss_hot | 11.03 | 11.47 | 11.37 | 10.92 |
| ff_cold | 10.39 | 11.03 | 10.09 | 10.41 |
| ff_hot | 10.91 | 11.56 | 10.63 | 10.92 |

The turnon bench's figures at each corner (the CI run above, vddh 3.6 V,
drive 2 dBm, extracted core, other blocks schematic) are below. turnon_lv is
met at every corner (1.606 V at ff_cold, 44 mV inside). turnon_hv_gate is
missed at tt, ff_cold and ff_hot, and turnon_hv_drain at every corner but
ss_hot (3.577 V there). At the
end of the 200-cycle HP hold at 2 dBm the limiter holds more drain swing
than the rating allows at 3.6 V at every corner (the bound's swing beside
the rating's): its loop gain is finite and this drive lies 6.5 to 11 dB
past the corners' 1 dB points. One job takes about 4 minutes.

| Corner | sg13_lv peak | sg13_hv gate peak | sg13_hv drain-source peak, HP, LP, LP to HP | Settling, HP, LP, LP to HP | Drain swing and rating's swing, 3.6 V | Same, 3.0 V |
|---|---|---|---|---|---|---|
| tt | 1.548 V | 3.424 V | 4.150, 3.426, 3.566 V | 101.6, 77.6, 591 ns | 1.363, 1.293 V | 1.239, 1.656 V |
| ss_cold | 1.536 V | 2.898 V | 3.759, 3.134, 3.430 V | 108.2, 88.5, 750 ns | 1.313, 1.287 V | 1.186, 1.651 V |
| ss_hot | 1.477 V | 2.710 V | 3.577, 3.151, 3.477 V | 102.7, 48.1, 729 ns | 1.371, 1.286 V | 1.250, 1.648 V |
| ff_cold | 1.606 V | 4.313 V | 4.866, 3.770, 3.581 V | 96.2, 99.5, 487 ns | 1.320, 1.301 V | 1.197, 1.666 V |
| ff_hot | 1.539 V | 3.674 V | 4.323, 3.547, 3.659 V | 95.1, 100.5, 484 ns | 1.406, 1.299 V | 1.279, 1.662 V |

Beside the rows, the benches print at every corner: the iref pin voltage and
each segment's quiescent current (startup), the least stability factor mu
(sparam), the output and the drain swing 6 dB past the 1 dB point and the
HV drain-to-substrate peak and each step's change between its last two windows (compress), the settling of the mismatch
transient (mismatch), and the model's compression, top-drive output and imbalance
(model, below). They are in each run's log under build/signoff/tulip.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfi_p, rfi_n | in | AC coupled | differential RF input, 100 ohm |
| rfo_p, rfo_n | out | DC blocked | differential RF output into 100 ohm |
| vddh | supply | 3.0 to 3.6 V | output stage, tanks, cascode bias |
| vddl | supply | 1.08 to 1.32 V | pre-driver, bias, logic |
| vss | ground | 0 V | common ground, four bond wires |
| iref | in | 0.37 to 0.47 V | 100 uA reference current, sunk |
| en | in | vddl logic, static | 1 enables the driver |
| hp | in | vddl logic, static | 1 selects HP mode, 0 LP mode |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`.

| Cell | Contents |
|---|---|
| tulip_imatch | series MIM and shunt coil per side, stepping 50 ohm up to about 175 ohm at the pre-driver gate, rppd terminations, a common-mode return resonant at f0 |
| tulip_predrv | sg13_lv differential pair with a split tail, 75 ohm degeneration, a tail mirrored from iref, about 200 ohm rppd loads on a filtered vddl node with PMOS sources beside them carrying about half the DC current; no coil |
| tulip_limit | drain swing limiter: each drain's trough against a reference of 0.29 of a replica of the cascode's source at cut-off less a fixed 0.19 V, and a PMOS shunt across the pre-driver's outputs past the threshold |
| tulip_bias | iref into a wide diode, self-cascode NMOS mirrors, PMOS mirrors on vddl for the pre-driver and HV PMOS mirrors on vddh that feed the core's replicas through a 140 kohm level shift; segments are switched at their mirror gates |
| tulip_cbias | one line per segment, one HV threshold above a tap at 0.37 of vddh, lowered to about 0.21 of vddh while its segment is off |
| tulip_core | the drawn core: segment A (2.8 mA a half) and segment B (7.2 mA a half) as units of an LV device under its HV cascode, one replica per segment that copies the output devices' drain voltage, coupling MIMs, gate bias rppd, the segments' off switches, line decoupling |
| tulip_omatch | one centre-tapped coupled drain coil pair (3 nH a half, k 0.8) fed with vddh at its tap, DC blocks, a second-harmonic trap at 1.78 GHz, a 0.16 pF, 100 ohm snubber across the drains, vddh decoupling |
| tulip_coil | coil model with a Q of 11.2 at 892 MHz and oxide capacitance at each end; tulip_cpair, the centre-tapped coupled pair, with its Q of 11.2 in the differential mode |
| tulip_ctrl | `rtl/tulip_ctrl.sv`, mapped by Yosys to the kit's standard cells (on = en, b_on = en and hp, with complements) |
| tulip_top | the IP, with the pins above |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys, Magic,
Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD
and OpenSTA, Python 3 with numpy, scipy, scikit-rf and pytest (and
matplotlib for the datasheet's plots), and the `signoff` command. `signoff`
is the project's sign-off tool. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is
on the pending list, `signoff/pending`.

`make` maps the control logic to kit cells, draws the core in Magic from
`layout/tulip_core.tcl` into `build/tulip_core.gds`, extracts it and writes
`build/tulip_core.merged.spice`, the extracted core with each group of
identical fingers written as one single-finger device with m copies and every
extracted capacitor kept. The kit's MOS wrappers scale fringe capacitance and
gate and body resistance with ng, so a merge into ng would simulate a
different device, while m copies keep each finger as drawn. The view bench
checks that netlist against the per-finger extraction. Every
transistor bench simulates that netlist for the core and the schematics for
the other blocks.

Run the main job, the sign-off at every corner, with:

```
make && signoff run signoff/tulip_core.toml && signoff run signoff/tulip.toml
```

`signoff/tulip_core.toml` checks the core's DRC, LVS and extraction and runs
its own bench, `core_bias` (mirror ratios and the halves' balance of the
extracted core). `signoff/tulip.toml` runs the whole circuit's benches.

Run the tests of the measurement scripts and the model with:

```
make test
```

`.ci/run` does all of this from a clean start and prints the pending list, as
CI does. On clean clones it took 20.4 minutes on 8 cores at commit 591ef95
and 21.2 minutes at c50003e, whose results and model tables are the same.
Of the second, the benches of `signoff/tulip.toml` took 16.8 minutes and its
four planted faults 3.7 minutes. The tests run beside the sign-off on one
core (391 passed, in 2.0 minutes) and their log is printed after it.
At 21d7d38 it took 26.9 minutes, with the same figures: the benches of
`signoff/tulip.toml` 22.0 minutes, its planted faults 4.2 minutes and the
tests 2.8 minutes (394 passed); the run time moves by several minutes
between runs of this machine, so the margin to the 30-minute budget is
smaller than the earlier runs show. At 188b39b, the revision with the
coupled drain pair and the resistive pre-driver whose figures are under
Results, it took 29.9 minutes, with the benches of `signoff/tulip.toml`
25.7 minutes, its planted faults 3.6 minutes and the tests 3.4 minutes (407
passed). The datasheet's record runs (two ngspice processes) shared the
machine for about the first 17 minutes of that run, so it does not show the
run time on an idle machine. At 46906ca, with the same circuits and
benches, an idle machine took 23.2 minutes (benches 18.9 minutes, planted
faults 3.6 minutes, tests 2.1 minutes, 407 passed), with the same results
table. The pending list holds the rows and items listed under Results.

Six longer runs stay outside CI. `make crossings` runs the shortest benches
at the crossings of the supply, temperature and passive corners and writes
`doc/crossings.rst`. `make imbalance-check` compares the imbalance reading of
the mismatch bench with the cascodes' channel currents, with 2 percent more
fingers in one half and then in the other, and writes `doc/imbalance_check.rst`.
`make model-records` runs the model across the band at tt and writes
`doc/model_records.rst` and `doc/records/*.csv` (see Model below).
`make datasheet-records` runs the datasheet's records on two cores and writes
the CSV files in `doc/records/`, each headed by the run it came from. The
startup bench and the supply current deck `records/sheet_idle.sp` run at
every corner, and the other decks in `records/` (through
`records/tulip_sheet.toml`), the backoff bench and 30 mismatch samples at tt.
To repeat one record, run `python3 scripts/datasheet_records.py --only
sheet_idle` (or another run's name). It keeps the other runs in
`build/records/` and collects every file again.
`make held-sweep` runs the compress testbench with each drive held 150
cycles and read over its last 100, beside the 24-cycle sweep, at ff_hot and
ss_cold with vddh at 3.0 and 3.6 V and vddl at 1.08 V, through
`records/tulip_held.toml`, and writes `doc/held_sweep.rst`. Its last run
(commit 627136e, 12 minutes on two cores beside 5 on one) read every job's
figures, and the sweep's 1 dB points lie within 0.07 dB of the held ones
(9.19 against 9.24 dBm at ff_hot with vddh 3.0 V).
`make turnon-ramp` runs the turnon testbench at every corner at 3.6 V with
the drive's amplitude ramped linearly from zero over 64 cycles, through
`records/tulip_ramp.toml`; its run on commit 40f4ecc (about 7 minutes on five
cores) is the datasheet's table of the ramped drive.
`make datasheet-plots` draws the datasheet's plots from those files, and
`make doc/tulip_core.png` draws the layout picture.

The benches in `benches/` are plain ngspice decks around the fixture
`benches/fixture.sp`, which drives the inputs from two 50 ohm sources in
antiphase and loads the outputs through bond wires and a lattice balun into
50 ohm. One bench at one corner runs with, for example,
`signoff sim signoff/tulip.toml compress --corner tt`.

| Bench | What it measures |
|---|---|
| sparam | gain at 868 and 915 MHz, worst S11 over 865 to 923 MHz, least Rollett K with its frequency and least mu over 10 MHz to 10 GHz, in both modes; the output network's efficiency at 915 MHz (net_eff: a copy of tulip_omatch driven in antiphase at its drains into a copy of the fixture's bond wires and balun, power at the balun port over power into the drains) and the ratio of the whole circuit's two drain voltages at 915 MHz with mismatch off (drain_ratio_db) |
| compress | a 915 MHz power sweep of the available drive from -42 dBm in steps of 4 dB to -14 dBm, then 1 dB steps to +6 dBm, each step 24 cycles long and read over cycles 17 to 24: small-signal gain, gain drop at 10 dBm, output 1 dB compression, the output and the drain swing 6 dB past it, and the largest change of the output from cycles 17 to 20 to cycles 21 to 24 of any step up to the last that these figures read (settle_db), which must stay within 0.05 dB or the job fails; at 3.6 V also the peak voltages of every sg13_lv and sg13_hv device of the netlist (logic cells included) over the HP sweep, an LP sweep of its own 24-cycle steps (-32 dBm in steps of 6 dB, then 1 dB steps to +7 dBm) up to 6 dB past LP's own 1 dB point (op1db_lp_stress_dbm, pin1db_lp_stress_dbm, read under the same rule) and a disabled sweep over the HP drive, and the HV drain-to-substrate peak |
| backoff | the drive for 1 dBm output in each mode, each supply's power, the LP over HP power ratio, the pre-driver's lowest current in LP |
| turnon | at vddh 3.6 V from a settled bias, the drive switched on from zero within one cycle to 2 dBm at 915 MHz (at least 6 dB past the largest HP input 1 dB point at 3.6 V in this revision's single-corner runs, ss_hot's) and held 200 cycles, in HP and in LP, then hp raised in LP with the drive applied and held 2 us: the peak voltages of every sg13_lv and sg13_hv device of the netlist in each case, the output's settling to within 0.1 dB and its steady power, and at the end of the HP hold the drain swing beside the swing that the sg13_hv drain-source rating allows, also at 3.0 and 3.3 V |
| startup | a 10 us ramp of both supplies: settling of the output-stage current to 2 percent, the quiescent power, the iref pin voltage and each segment's quiescent current |
| mismatch | the drive for 7 dBm at 868 and 915 MHz, one mismatch sample a run: imbalance of the halves' output currents (each the sum of the output network's element currents at its drain), pin voltage ratio, second harmonic, and the amplitude change of the last 8-cycle blocks (settle_db) |
| core_bias | the extracted core alone at its operating point: each segment's mirror ratio and the halves' balance |
| model | a command bench, `python3 -m model.bench`: the whole circuit's S-parameters and the block decks of the model, and from them the model's gain against the transistors', compression, output at the curves' top drive, IM3 and imbalance (see Model below) |
| view | a command bench, `python3 scripts/view_check.py`: the whole circuit's HP gain at 868 and 915 MHz with the merged core that the other benches simulate and with the per-finger extraction `build/extracted/tulip_core.spice` in its place, and the larger difference (row view_gain, within 0.1 dB at tt and ss_hot, with the planted fault `tests/faults/merge_ng.patch`) |

The turnon bench judges its peaks in the rows turnon_lv, turnon_hv_gate and
turnon_hv_drain, with the limits of the stress rows, at vddh 3.6 V and every
corner. Its output settling is read from the fundamental of each cycle of the
balun's output. The steady value is the mean of the case's last 20 cycles, and
the settling time runs from the switch to the end of the last cycle outside
0.1 dB of it. A case whose last 20 cycles leave that band has no steady value,
so the post-processor fails and the bench prints no figure. The rating's swing
is 3.6 V less vddh plus the lowest cascode source at cut-off, which the deck
reads from the replicas that it lists in `replicas` (today
`xdut.xlimit.srep`). Before each drive the post-processor also checks that
the cascode lines, the gate bias lines, the replicas and the limiter's shunt
gate move less than 5 mV over the last 8 cycles of the lead, or it fails.

## Model

The behavioural model in `model/` describes the driver by the equations of
its blocks, with every parameter simulated by its own command bench at the
corner that it runs (`signoff sim signoff/tulip.toml model --corner tt`). It
needs numpy, scipy and scikit-rf.

| File | Contents |
|---|---|
| `model/networks.py` | two-port algebra: cascade, voltage gains in place, input impedance |
| `model/nonlinear.py` | transfer curves, power sweep, 1 dB compression, two-tone IM3 |
| `model/blocks.py` | the block decks, their runs on two ngspice processes, and strict readers of their results |
| `model/bench.py` | the command bench |
| `model/records.py` | the long records of `make model-records` |

The small-signal gain is the cascade of each block's S-parameters between
differential 100 ohm ports (the balun's port is 50 ohm):

```
S = imatch * predrv * core * omatch
```

Here omatch contains the output bond wires and the lattice balun of
`benches/fixture.sp`, and the pre-driver and the core are simulated at their
operating point with tulip_bias, tulip_cbias and tulip_ctrl. Their block
decks wire the blocks themselves and never use tulip_top. The bench
simulates the whole circuit's S-parameters as well (tulip_top in the
fixture), and `gain_error_db` is the model's S21 less the transistors' at
868 and 915 MHz, the larger error of the two with its sign.

At one frequency the large-signal model is

```
v_g   = H_in e
v_pd  = H_pre  c_pre(|v_g|)  v_g
v_out = H_core c_core(|v_pd|) v_pd
```

where e is the source EMF, the H are the blocks' voltage gains in place
(from the chain's ABCD matrices, loaded by 50 ohm), and the c are the complex
transfer curves (AM-AM and AM-PM), normalised to 1 at small drive. Both
curves come from one transient of the pre-driver and the core in series,
with the output network and the balun as load, driven at the pre-driver's
gates at 915 MHz in 21 steps from 10 mV to 2.5 V of differential amplitude.
c_pre is the pre-driver's output over its input, c_core the balun's voltage
over the pre-driver's output. Each curve must be read with the other block
in place, because the core's gain depends on the harmonics that the
pre-driver leaves on its gates. With each block driven alone (the
pre-driver into an R and C for the core's input, the core from a pure sine)
the model put the high-power 1 dB point at tt 1.1 dB above the transistors.

Two equal tones of amplitude A form the envelope 2A cos(theta). IM3 is the
ratio of the third to the first Fourier coefficient of the chain's output
over theta, with A set so that each tone reaches 4 dBm at the balun port.

The imbalance of the drains' currents is

```
r = r_core + t_core (r_pre + t_pre r_imatch)
```

where r is a block's ratio of its halves in dB (the input network's gate
voltages, the pre-driver's output voltages, the core's drain currents), each
simulated with the kit's mismatch libraries at 16 fixed seeds a block, and t
is the share of an input imbalance that a block passes on, from a drive
tilted by 1 percent without mismatch. The blocks are independent, so the
means add and the variances add with the weights squared. `imbalance_db` is
the mean plus or minus three sigma at 915 MHz, whichever lies further from
zero. It is a small-signal figure, while the mismatch bench reads its row at
7 dBm output.

The model bench printed these figures in the same sign-off run, on the
extracted core and the other blocks' schematics, and `scripts/model_table.py`
wrote the table from its logs. One corner's run of the bench took about a
minute on two ngspice processes.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Model gain less transistor gain, larger error of 868 and 915 MHz | +0.0339 | +0.0504 | +0.0510 | -0.0241 | -0.0241 | dB |
| Transistor gain, HP, 868 MHz | 19.51 | 19.31 | 17.29 | 21.35 | 19.59 | dB |
| Model gain, HP, 868 MHz | 19.51 | 19.33 | 17.31 | 21.32 | 19.57 | dB |
| Transistor gain, HP, 915 MHz | 19.29 | 18.85 | 16.83 | 21.46 | 19.70 | dB |
| Model gain, HP, 915 MHz | 19.32 | 18.90 | 16.88 | 21.47 | 19.72 | dB |
| Model gain, LP, 915 MHz | 10.07 | 9.83 | 7.72 | 12.23 | 10.39 | dB |
| Model output 1 dB compression point, HP | 11.76 | 11.56 | 11.32 | 11.00 | 11.88 | dBm |
| Model output at the curves' top drive (2.5 V), HP | 12.57 | 12.21 | 12.66 | 12.09 | 12.16 | dBm |
| Model output 1 dB compression point, LP | 7.43 | 5.51 | 2.96 | 8.69 | 8.26 | dBm |
| Model output at the curves' top drive (2.5 V), LP | 9.08 | 7.68 | 5.71 | 9.39 | 9.39 | dBm |
| Model two-tone IM3, HP, 4 dBm a tone | -53.19 | -44.80 | -34.57 | -48.58 | -45.42 | dBc |
| Model imbalance, mean and three sigma, 915 MHz | -0.228 | -0.225 | -0.231 | -0.237 | -0.213 | dB |
| Model imbalance, sigma, 915 MHz | 0.071 | 0.072 | 0.070 | 0.075 | 0.065 | dB |

Two rows are judged: `gain_error_db` within 0.5 dB at every corner
(model_agreement) and `im3_dbc` at most -30 dBc (im3, a stretch row). The
planted fault `tests/faults/limit_shunt_drains.patch` wires the limiter's
shunt to the output stage's drains in tulip_top instead of the pre-driver's
outputs, which the block decks do not use. The shunt then conducts across the
drains, and the whole circuit's gain falls from 19.5 to -9.1 dB at 868 MHz at
tt (a single-corner sparam run of the patched circuits), so model_agreement
fails.

Against the transistor benches of the results table, the model's high-power
1 dB point is 11.76 dBm at tt (compress: 11.65 dBm) and 11.32 dBm at ss_hot
(11.03 dBm), and its low-power 1 dB point at tt is 7.43 dBm (7.44 dBm). The
model's curves come from a stepped sweep of 12 cycles a step with the
limiter acting inside them, and the difference from the compress testbench
has not been traced further. The pre-driver's block decks carry the limiter
at rest (its drain inputs on vddh), because its shunt loads the resistive
pre-driver's outputs; without it the model bench at ff_hot stopped with a
lineup that passed the core's curve before compressing 1 dB. In the sign-off
run the model bench gave an imbalance of -0.228 dB (mean less three sigma)
with a sigma of 0.071 dB at tt, while the 30 samples of the mismatch bench
lie at -0.011 to +0.225 dB (mean and three sigma), with a positive mean. The
model and the transistors disagree in the sign of the mean, and the cause
was not run down. The model's imbalance figures of `make model-records`
(1000 draws at tt) were made before the limiter and the output network's
retune and were not rerun.

`make model-records` runs the model at tt across the band (865, 892, 915
and 923 MHz), with 100 seeds a block and 1000 imbalance draws, and writes
`doc/model_records.rst` and its curves, power sweeps, IM3 against tone
level and draws in `doc/records/`. It took 4.4 minutes on two processes.

## Control logic

`tulip_ctrl` decodes the two static pins into the enables of the pre-driver
and segment A (`on`, `on_n`) and of segment B (`b_on`, `b_on_n`). Each
complement must be the exact inverse of its enable, because the enable
closes a pass switch and the complement closes the switch that grounds the
same node.

| en | hp | on | on_n | b_on | b_on_n | Mode |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 0 | 1 | disabled |
| 0 | 1 | 0 | 1 | 0 | 1 | disabled |
| 1 | 0 | 1 | 0 | 0 | 1 | LP |
| 1 | 1 | 1 | 0 | 1 | 0 | HP |

Two command benches of `signoff/tulip.toml` check the logic. Neither
depends on a transistor corner, so their rows stand at tt alone.

| Bench | Rows | What it checks |
|---|---|---|
| ctrl_bench | logic_bench | `tb/tulip_ctrl_tb.sv` in Icarus Verilog against the table above: every input pattern reached from every other, and a reset test that releases each input from x or z in both orders. Once the inputs are known, every output must be known, match the table and stay the complement of its partner. It prints the number of failed checks. |
| flow | logic_setup, logic_hold, logic_route | the stock OpenROAD flow on the RTL, configured in `flow/`, then OpenSTA on the routed netlist and its extracted parasitics with the slow and the fast Liberty loaded one at a time. It prints the worst setup and hold slack of the two corners and the detailed router's DRC and antenna violations. |

The flow's constraints, `flow/tulip_ctrl.sdc`, time every input-to-output
path against a 20 ns virtual clock with 30 percent of the period on each
side, zero early budgets, a 0.1 pF load on each output and a 5 percent
derate. The period is only a sanity bound, as the pins are static. The
timing report must hold a path from every input and to every output at
both corners, or the bench fails. The flow takes under a minute on two cores
and keeps its work folder in the run folder.

Run them while you work with:

```
signoff sim signoff/tulip.toml ctrl_bench --corner tt
signoff sim signoff/tulip.toml flow --corner tt
```

`make ctrl-bench` and `make flow` run the same scripts into `build/`. The
planted fault `tests/faults/ctrl_demorgan.patch` writes `b_on_n` as
`~en & ~hp` and must fail logic_bench.

## Documents

- `doc/datasheet.rst`: the integrator's datasheet, with its plots `doc/sheet_*.png` and records `doc/records/*.csv`.
- `doc/design_review.rst`: review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: results of the crossing runs, written by `scripts/crossings.py`.
- `doc/held_sweep.rst`: the compress figures with held drive beside the sign-off's sweep, written by `scripts/held_sweep.py`.
- `doc/imbalance_check.rst`: the imbalance reading against the channel currents, written by `scripts/imbalance_check.py`.
- `doc/model_records.rst`: the model's records across the band, written by `model/records.py`.
- `doc/tulip_core.png`: the core's layout, drawn by `scripts/layout_png.py` from the GDS.
