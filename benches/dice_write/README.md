# DICE latch write bench

The bench writes each value into a `gentle_dice_1` latch that holds the opposite value, and judges Q, N2 and N4 after CLK falls. It simulates the LVS netlist that `cells/export.sh` writes from `cells/gentle_dice_1.sch`. Each M card is given an X prefix because the kit's ngspice models define `sg13_lv_nmos` and `sg13_lv_pmos` as subcircuits. The two write gates of each kind (N on CLK, P on NCK) take their widths from the parameters `wn` and `wp`, so the searches can scale them.

One deck holds two latches. The first holds 0 and has D pulled up through the driver resistance, and the second holds 1 and has D pulled down. Their starting states are set by `.ic` on N1 to N4, so no earlier write is needed. A single CLK pulse then writes both.

## Stimulus

| Item | Value |
|---|---|
| Corners | tt: `mos_tt`, 1.20 V, 25 C. ss: `mos_ss`, 1.08 V, 125 C |
| Models | `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` |
| D driver | resistor to the new value, 1.55 kohm at tt, 2.41 kohm at ss |
| CLK, NCK | complementary ramps of 100 ps (0 to 100%) from 200 ps, 500 ps at the rail |
| Q load | 6 fF |
| Judged at | 1 ns after CLK reaches 0 V |
| Time step | `.tran 5p` |

The D resistor stands for `sg13g2_inv_2`, the weakest driver that the cell permits on D, on its weaker side (the pull-up). Its value is the chord resistance from VDD to half supply, (VDD/2)/I with the output held at VDD/2 and the input low. The resistor therefore sources less current than the transistor at every output drop up to VDD/2, which is the range where the write is decided. The same resistor is used for both values, which is conservative for the write of a 0. Measured the same way, `sg13g2_inv_1` is 3.10 kohm at tt and 4.82 kohm at ss (pull-up) and 2.37 and 3.95 kohm (pull-down), and the kit cells with stacked pull-ups are weaker still (`sg13g2_nor2_1` 6.2 and 9.7 kohm, `sg13g2_nor4_1` 12.4 and 19.4 kohm). The write of a 1 drives N2 and N4 up against two storage N devices at once, so a minimum inverter cannot be permitted without write gates too wide for the routing channel (see Status).

The CLK high time of 500 ps is about four times the minimum pulse width of the kit latch `sg13g2_dlhq_1` at ss with a sharp clock (0.12 ns).

## Judging

A node reads 1 above 0.9 VDD and 0 below 0.1 VDD. A write passes when Q, N2 and N4 all read the written value at the judging time. CLK to Q is measured from CLK crossing VDD/2 to Q reaching 0.9 VDD (rise) or 0.1 VDD (fall). Near the edge of a write the nodes pass the trip point while CLK is high and regenerate after it falls, so this time can exceed the high time.

## Margins

The drive margin is the largest D resistance that still writes both values with the drawn write gates, divided by the stated driver resistance. When the stated driver writes, 8 bisection steps run between it and four times its value. When it does not, they run between 1 ohm and the stated value. The last resistance that wrote is reported.

The width margin is the drawn write-gate width divided by the least width that still writes both values with the stated driver within the CLK high time. N and P gates are scaled together. It is found in 8 bisection steps between 0.15 um (the least width of the kit's lv models) and the drawn width, and the last width that wrote is reported. When the drawn width does not write, there is no width margin and the line reads "width margin none".

Both margins are found at both corners. The write of a 1 is the harder one, because D must hold N2 and N4 up against the storage N devices M2 and M4, and tt is the harder corner for it.

## Running

```
python3 benches/dice_write/run.py
python3 benches/dice_write/test_run.py
```

| Option | Effect |
|---|---|
| `--corner tt` | runs one corner (repeatable) |
| `--drive OHMS` | uses this driver resistance at every corner |
| `--netlist PATH` | simulates this LVS netlist instead of exporting the schematic |
| `--no-search` | skips both margins |

The runner prints one line for each corner and exits with one of these codes.

| Exit | Meaning |
|---|---|
| 0 | every write passed |
| 1 | a write failed at the stated driver |
| 2 | the export or ngspice failed, or a measure is missing or garbled |

Every ngspice run goes through the runner of `char/spice.py` and has its own folder under `build/bench/dice_write/` (`CORNER/base`, `CORNER/drive-K`, `CORNER/width-K`), which holds the deck `write.cir`, `ngspice.log` and a `.spiceinit` that sets one thread and loads the kit's four OSDI models by absolute path. `SPICE_USERINIT_DIR` points at that folder, so the bench runs the same with an empty HOME. The two corners run side by side, and the whole bench takes a few seconds.

## Status

With the stated driver the drawn cell writes both values at both corners.

| Corner | Write 1 | Write 0 | CLK to Q rise | CLK to Q fall | Largest driver that writes | Drive margin | Width margin |
|---|---|---|---|---|---|---|---|
| tt | pass | pass | 429 ps | 385 ps | 2.24 kohm | 1.45 | 1.42 |
| ss | pass | pass | 634 ps | 595 ps | 3.06 kohm | 1.27 | 1.26 |

The table is the output of `benches/dice_write/run.py` in the `make unit` at commit cc33e7c, with write gates of 0.70/0.84 um. Run at the same commit with an ideal D (`--drive 1`), CLK to Q is 227 ps (rise) and 325 ps (fall) at tt, and 343 ps and 496 ps at ss. Behind the `sg13g2_inv_1` figures (`--drive 3100 --corner tt`, `--drive 4820 --corner ss`) the cell writes a 0 but not a 1 at either corner.

The sizes come from runs of this bench on edited copies of the exported netlist. With every storage gate at 0.13 um, write gates of 0.96/1.24 um write a 1 only up to 1.66 kohm at tt, and they leave 0.62 um between the diffusions, too little for their two gate contacts in one column. Lengthening the storage gates weakens the ring that the write must overpower. With all eight at 0.30 um, the drive margin is 1.50 and 1.33 with write gates of 0.70/0.90 um, 1.45 and 1.27 with 0.66/0.86 um, and 1.35 and 1.19 with 0.60/0.80 um (tt and ss). The P write gates are drawn at 0.84 um, not 0.90 um, so that the CLK contact, one passing trunk and the NCK contact fit between the write gates' diffusions. With N at 0.70 um the P width sets the write of a 1: 0.84, 0.76 and 0.70 um give drive margins of 1.27, 1.18 and 1.11 at ss.
