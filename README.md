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

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfi_p, rfi_n | in | AC coupled | differential RF input, 100 ohm |
| rfo_p, rfo_n | out | DC blocked | differential RF output into 100 ohm |
| vddh | supply | 3.0 to 3.6 V | output stage, tanks, cascode bias |
| vddl | supply | 1.08 to 1.32 V | pre-driver, bias, logic |
| vss | ground | 0 V | common ground, four bond wires |
| iref | in | about 0.55 V | 100 uA reference current, sunk |
| en | in | vddl logic, static | 1 enables the driver |
| hp | in | vddl logic, static | 1 selects HP mode, 0 LP mode |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`.

| Cell | Contents |
|---|---|
| tulip_imatch | series MIM and shunt coil per side, stepping 50 ohm up to about 175 ohm at the pre-driver gate, rppd terminations |
| tulip_predrv | degenerated sg13_lv common-source pair with 150 ohm rppd loads on vddl, 2.6 mA a side |
| tulip_bias | splits iref among the replica diodes of the pre-driver and both segments, steering a disabled branch into a dump |
| tulip_cbias | rppd divider setting vcas to 0.65 of vddh |
| tulip_core | both halves of segment A (2.6 mA) and segment B (7.0 mA) under sg13_hv cascodes, one replica per segment, coupling MIMs, gate bias rppd, segment B's off switch, vcas decoupling |
| tulip_omatch | drain coils tuned to 892 MHz, DC blocks, common-mode traps at 892 MHz and 1.78 GHz, vddh decoupling |
| tulip_coil | coil model with a Q of 11.2 at 892 MHz and oxide capacitance at each end |
| tulip_ctrl | `rtl/tulip_ctrl.sv`, mapped by Yosys to the kit's standard cells (on = en, b_on = en and hp, with complements) |
| tulip_top | the IP, with the pins above |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys, Python 3
with numpy and pytest, and the `signoff` command. `signoff` is the project's
sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`.

Run the tests of the measurement scripts with:

```
make && make test
```

Run the whole job (build, tests, sign-off at every corner, pending list) as
CI does with:

```
.ci/run
```

The benches in `benches/` are plain ngspice decks around the fixture
`benches/fixture.sp`, which drives the inputs from two 50 ohm sources in
antiphase and loads the outputs through bond wires and a lattice balun into
50 ohm. One bench at one corner runs with, for example,
`signoff sim signoff/tulip.toml compress --corner tt`.

| Bench | What it measures |
|---|---|
| sparam | gain at 868 and 915 MHz, worst S11 over 865 to 923 MHz, least Rollett K over 10 MHz to 10 GHz, in both modes |
| compress | a 915 MHz power sweep in 1 dB steps: small-signal gain, gain drop at 10 dBm, output 1 dB compression, and the peak device voltages over the sweep up to 6 dB past compression in HP, in LP and disabled |
| backoff | the drive for 1 dBm output in each mode, each supply's power, the LP over HP power ratio, the pre-driver's lowest current in LP |
| startup | a 10 us ramp of both supplies: settling of the output-stage current to 2 percent, and the quiescent power |
| mismatch | the drive for 7 dBm at 868 and 915 MHz, one mismatch sample a run: imbalance of the halves' output currents, pin voltage ratio, second harmonic |

## Documents

- `doc/design_review.rst`: review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
