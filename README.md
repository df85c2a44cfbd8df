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

These are the figures of the CI run of this revision (`signoff run signoff/tulip.toml`), simulated on the schematic: every block as transistors and kit devices, with estimated wire loads, and none drawn yet. Each row shows its worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and the mismatch rows come from 30 fixed-seed samples at tt. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-power small-signal gain, lower of 868 and 915 MHz | at least 15 | 18.555 | dB | ss_hot mode=1 | 18.555 | 22.389 | met on the schematic |
| Input reflection, worst over 865 to 923 MHz, both modes | at most -10 | -12.515 | dB | ff_cold mode=1 | -19.692 | -12.515 | met on the schematic |
| Rollett K, least over 10 MHz to 10 GHz, both modes | at least 1 | 59.631 |  | ff_cold mode=1 | 59.631 | 440.41 | met on the schematic |
| High-power gain at 10 dBm output, below small-signal gain | at least -1, at most 1 | 1.7227 | dB | ss_hot | 0.00034786 | 1.7227 | missed on the schematic |
| High-power output 1 dB compression point, typical corner | at least 10 | 12.178 | dBm | tt | 12.178 | 12.178 | met on the schematic |
| High-power output 1 dB compression point | at least 10 | 8.8327 | dBm | ss_hot | 8.8327 | 14.459 | missed on the schematic |
| Low-power output 1 dB compression point, reported | no limit | 0.8415 | dBm | tt mode=0 | -3.4538 | 3.4427 | measured on the schematic (stretch) |
| Peak \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, drive up to 6 dB past high-power compression, and disabled | at most 1.65 | 1.5945 | V | ss_cold vdd=3.6 | 1.4512 | 1.5945 | met on the schematic |
| Peak \|Vgs\| or \|Vgd\| of any sg13_hv device, drive up to 6 dB past high-power compression, and disabled | at most 3.3 | 2.9538 | V | ff_cold vdd=3.6 | 2.2456 | 2.9538 | met on the schematic |
| Peak \|Vds\| of any sg13_hv device, drive up to 6 dB past high-power compression, and disabled | at most 3.6 | 3.8003 | V | ff_cold vdd=3.6 | 3.297 | 3.8003 | missed on the schematic |
| Low-power over high-power total DC power, each at 1 dBm output | at most 0.6 |  |  |  |  |  | not measured |
| High-power quiescent power, both supplies | at most 80 | 71.284 | mW | tt | 71.284 | 71.284 | met on the schematic |
| Bias settled within 2 percent after the supply ramp | at most 10 | 1.0636 | us | ss_cold | 0.78149 | 1.0636 | met on the schematic |
| Amplitude imbalance of the two halves' output currents, untrimmed, mean plus and minus three sigma | at least -0.3, at most 0.3 | 0.30042 | dB | tt, 3sigma of 30 samples | -0.15257 | 0.30042 | missed on the schematic |
| Second harmonic at the balun 50 ohm port, every sample | at most -40 | -45.447 | dBc | tt sample 3 | -46.948 | -45.447 | met on the schematic |
| Second harmonic at the balun 50 ohm port, every sample | at most -50 | -45.447 | dBc | tt sample 3 | -46.948 | -45.447 | missed on the schematic (stretch) |
| Model small-signal gain less transistor gain, larger error of 868 and 915 MHz | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| Model two-tone IM3 at 4 dBm per tone, high-power mode | at most -30 |  | dBc |  |  |  | not measured (stretch) |
| Failed checks of the control logic bench and reset test | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed control logic | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed control logic | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the control logic | at most 0 |  |  |  |  |  | not measured |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfi_p, rfi_n | in | AC coupled | differential RF input, 100 ohm |
| rfo_p, rfo_n | out | DC blocked | differential RF output into 100 ohm |
| vddh | supply | 3.0 to 3.6 V | output stage, tanks, cascode bias |
| vddl | supply | 1.08 to 1.32 V | pre-driver, bias, logic |
| vss | ground | 0 V | common ground, four bond wires |
| iref | in | 0.38 to 0.47 V | 100 uA reference current, sunk |
| en | in | vddl logic, static | 1 enables the driver |
| hp | in | vddl logic, static | 1 selects HP mode, 0 LP mode |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`.

| Cell | Contents |
|---|---|
| tulip_imatch | series MIM and shunt coil per side, stepping 50 ohm up to about 175 ohm at the pre-driver gate, rppd terminations, a common-mode return resonant at f0 |
| tulip_predrv | sg13_lv differential pair with a split tail, 75 ohm degeneration and 300 ohm rppd loads shunted by 20 nH coils on vddl; its tail current, a PTAT reference trimmed down at high vddh, bounds the output stage's drive |
| tulip_bias | iref into a wide diode, self-cascode NMOS mirrors, PMOS mirrors on vddl for the pre-driver and HV PMOS mirrors on vddh that feed the core's replicas through a 140 kohm level shift; segments are switched at their mirror gates |
| tulip_cbias | one line per segment, one HV threshold above a tap at 0.37 of vddh, lowered to about 0.25 of vddh while its segment is off |
| tulip_core | the drawn core: segment A (2.8 mA a half) and segment B (7.2 mA a half) as units of an LV device under its HV cascode, one replica per segment that copies the output devices' drain voltage, coupling MIMs, gate bias rppd, the segments' off switches, line decoupling |
| tulip_omatch | drain coils tuned to 892 MHz, DC blocks, common-mode traps at 892 MHz and 1.78 GHz, vddh decoupling |
| tulip_coil | coil model with a Q of 11.2 at 892 MHz and oxide capacitance at each end |
| tulip_ctrl | `rtl/tulip_ctrl.sv`, mapped by Yosys to the kit's standard cells (on = en, b_on = en and hp, with complements) |
| tulip_top | the IP, with the pins above |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys, Magic,
Python 3 with numpy and pytest, and the `signoff` command. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is
on the pending list, `signoff/pending`.

`make` maps the control logic to kit cells, draws the core in Magic from
`layout/tulip_core.tcl` into `build/tulip_core.gds`, extracts it and writes
`build/tulip_core.merged.spice`, the extracted core with its fingers merged
back into multi-finger devices and every extracted capacitor kept. Every
transistor bench simulates that netlist for the core and the schematics for
the other blocks.

Run the main job, the sign-off at every corner, with:

```
make && signoff run signoff/tulip_core.toml && signoff run signoff/tulip.toml
```

`signoff/tulip_core.toml` checks the core's DRC, LVS and extraction and runs
its own bench, `core_bias` (mirror ratios and the halves' balance of the
extracted core). `signoff/tulip.toml` runs the whole circuit's benches.

Run the tests of the measurement scripts with:

```
make test
```

`.ci/run` does all of this from a clean start and prints the pending list, as
CI does.

Two longer runs stay outside CI. `make crossings` runs the shortest benches
at the crossings of the supply, temperature and passive corners and writes
`doc/crossings.rst`. `make imbalance-check` compares the imbalance reading of
the mismatch bench with the cascodes' channel currents, with 2 percent more
fingers in one half and then in the other, and writes `doc/imbalance_check.rst`.
`make doc/tulip_core.png` draws the layout picture.

The benches in `benches/` are plain ngspice decks around the fixture
`benches/fixture.sp`, which drives the inputs from two 50 ohm sources in
antiphase and loads the outputs through bond wires and a lattice balun into
50 ohm. One bench at one corner runs with, for example,
`signoff sim signoff/tulip.toml compress --corner tt`.

| Bench | What it measures |
|---|---|
| sparam | gain at 868 and 915 MHz, worst S11 over 865 to 923 MHz, least Rollett K and least mu over 10 MHz to 10 GHz, in both modes |
| compress | a 915 MHz power sweep from about 45 dB below to 9 dB past the HP 1 dB point: small-signal gain, gain drop at 10 dBm, output 1 dB compression, the output and the drain swing 6 dB past it, and at 3.6 V the peak voltages of every sg13_lv and sg13_hv device of the netlist (logic cells included) over the HP sweep, the same drive in LP and disabled, and the HV drain-to-substrate peak |
| backoff | the drive for 1 dBm output in each mode, each supply's power, the LP over HP power ratio, the pre-driver's lowest current in LP |
| startup | a 10 us ramp of both supplies: settling of the output-stage current to 2 percent, the quiescent power, the iref pin voltage and each segment's quiescent current |
| mismatch | the drive for 7 dBm at 868 and 915 MHz, one mismatch sample a run: imbalance of the halves' output currents (each the sum of the output network's element currents at its drain), pin voltage ratio, second harmonic, and the amplitude change of the last 8-cycle blocks (settle_db) |
| core_bias | the extracted core alone at its operating point: each segment's mirror ratio and the halves' balance |

## Documents

- `doc/design_review.rst`: review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: results of the crossing runs, written by `scripts/crossings.py`.
- `doc/imbalance_check.rst`: the imbalance reading against the channel currents, written by `scripts/imbalance_check.py`.
- `doc/tulip_core.png`: the core's layout, drawn by `scripts/layout_png.py` from the GDS.
