# Model libraries of SKY130 on the driver stage

The kit holds two ngspice libraries for SKY130, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`. Every run of this project uses the combined library, apart from the comparison that this note describes. Signoff composes each corner from the combined library's files, and Annulet's own runs (sizing, characterisation, the study, the crossings, the mismatch table and the tests that simulate) take their models from the same library. At tt the ngspice library gives the extracted `driver` 0.14 dB more gain and 35 MHz less bandwidth. This note shows which device models cause that difference, so that you can judge a figure that someone obtained with the other library.

## The devices of the block

The extracted `driver` holds three kinds of kit device: 38 `sky130_fd_pr__nfet_01v8` fingers, 20 `sky130_fd_pr__res_high_po_1p41` segments and the two `sky130_fd_pr__cap_mim_m3_1` capacitors Cx1 and Cx2. The two libraries model all three differently at tt.

| device | combined library | ngspice library |
| --- | --- | --- |
| nfet_01v8 | continuous BSIM4 model in 48 size bins, with default nrd = nrs = 0.14/w squares of (89.1 nf/w + 443.5) Ohm, which is 12.9 Ohm at the drain and at the source of a 5 um finger | the binned tt models of `libs.ref` in 180 size bins with their mismatch slopes, and nrd = nrs = 0 (no diffusion resistance) |
| res_high_po_1p41 | head of 345.8312 Ohm um / (weff + 0.1558 um) and body of 325 Ohm per square over (l + 0.247 um) / weff, with weff = w - 0.001 um, and a tc1 of 0.514e-3 about 30 C | 254.77 Ohm of heads and 230.05 Ohm per um of body, with voltage coefficients |
| substrate capacitance of res_high_po_1p41 | 0.106 fF/um2 over (l + 2.08 um) weff, half at each end | 0.106 fF/um2 over (l + 4.16 um) w plus a sidewall term of 0.0583 fF/um over 2 (l + 4.16 um + w), half at each end |
| cap_mim_m3_1 | 2 fF/um2 over (w + 0.15 um)(l + 0.15 um) | 2 fF/um2 over (w - 0.025 um)(l - 0.025 um) plus 0.19 fF/um of perimeter, in series with the metal3 plate and the via3 cuts |

From these formulas, a 2.07 um square Cx is 9.857 fF in the combined library and 9.918 fF in the ngspice library, where it also has 0.30 Ohm in series.

## Running the comparison

`make libraries` runs the comparison. It builds the views of SKY130, extracts `driver` with `signoff extract signoff/driver-sky130.toml driver` into `build/extracted/driver.spice`, runs `characterisation/libraries-sky130/run-all.sh` and then runs the segment deck under both libraries. It accepts KIT=sky130 only. Every run goes into `build/libraries/sky130/`, one folder per case with its deck, netlist copy, `corner.spice` and `run.log`. Each ngspice run uses one thread, and at most two run at a time.

The deck `extracted-ac.sp` is the `ac` bench of the sign-off (100 fF per output, the gain at 10 MHz and the edge 3 dB below it) at tt, 1.8 V and 27 C, with the bias of `build/sky130/spice/bias.spice`. A test holds its bench lines equal to the bench's. To swap one device, `make-swaps.sh` copies the device's subcircuit out of one library under the name `swap_<device>`. `run-case.sh` then renames that device in its copy of the netlist and includes the swap file after the other library. You can also run the scripts on your own netlist:

    sh characterisation/libraries-sky130/run-all.sh -n NETLIST -b BIAS RUN
    sh characterisation/libraries-sky130/run-case.sh -s RUN segment-ngspice ngspice

A case fails, naming itself and the figure, when ngspice fails or when `gain_db` or `bw_mhz` (`r_ohm` or `c_end_ff` for the segment) is missing, printed twice or not a number in its log. `run-all.sh` fails when any case fails. `make-swaps.sh` fails when a kit file or a block it copies is missing, which catches a changed kit.

## Results

These are the figures of `make libraries` on commit 0a2250f of the main branch, with nothing uncommitted. The whole target took 119 s, including the views and the extraction, while other work loaded the shared 8-core machine (load average 3.3 at the start and 5.6 at the end). A swapped device is taken from the other library.

| case | library | swapped devices | gain_db | bw_mhz |
| --- | --- | --- | --- | --- |
| combined | combined | none | 18.1749 | 723.92 |
| ngspice | ngspice | none | 18.3184 | 688.49 |
| combined+res_from_ngspice | combined | res_high_po_1p41 | 18.1508 | 693.71 |
| ngspice+res_from_combined | ngspice | res_high_po_1p41 | 18.3426 | 718.46 |
| combined+nfet_from_ngspice | combined | nfet_01v8 | 18.3426 | 718.71 |
| ngspice+nfet_from_combined | ngspice | nfet_01v8 | 18.1508 | 693.47 |
| combined+mim_from_ngspice | combined | cap_mim_m3_1 | 18.1749 | 723.67 |
| ngspice+mim_from_combined | ngspice | cap_mim_m3_1 | 18.3184 | 688.72 |
| combined+nfet_nrd0 | combined | nfet_01v8 of the combined library with nrd = nrs = 0 | 18.2615 | 725.70 |
| combined+nfet+res+mim_from_ngspice | combined | all three | 18.3184 | 688.49 |
| ngspice+nfet+res+mim_from_combined | ngspice | all three | 18.1749 | 723.92 |

Swapping all three devices reproduces the other library to every printed digit, in both directions, so these three models are the whole difference. The effects of single swaps add up to within 0.0002 dB and 0.3 MHz.

- **The resistor** sets the bandwidth. Its model in the ngspice library costs 30.2 MHz, because it puts 2.068 fF more on each segment's output end, and each output carries four load segments. A single-pole estimate agrees. The combined case's 723.92 MHz with RL = 6543.4 Ohm / 4 gives 134.4 fF at each output. Adding 4 x 2.068 fF and taking RL from the ngspice segment gives 685.0 MHz, 1.3 % below the 693.71 MHz of the swap run. Its resistance, 0.44 % lower, takes 0.024 dB of gain.
- **The transistor** sets the gain. Its model in the ngspice library adds 0.168 dB and costs 5.2 MHz. About half of that gain, 0.087 dB, comes from the combined model's default diffusion resistance, which the extracted netlist does not override because it gives no nrd or nrs. The rest comes from the model parameters and was not broken down further.
- **The MIM** costs 0.25 MHz and no gain.

## Segment capacitance

The deck `segment.sp` holds one load segment (l = 27.205 um, w = 1.41 um) with its vdd end at 1.8 V and its substrate at ground. It draws 121 uA from the output end, a quarter of one side's current in the extracted block at tt. That current comes from one operating-point run of the combined case of commit 0a2250f outside `make libraries`, which put `outp` at 1.007 V, so 0.79 V across RL. It reads the resistance at that operating point and the capacitance at the output end from the admittance at 1 GHz. Both models lump half of the substrate capacitance at each end, so the output end's admittance holds exactly one end's share.

| library | r_ohm | c_end_ff | hand formula for c_end_ff | hand value |
| --- | --- | --- | --- | --- |
| combined | 6543.4 | 2.187 | 0.5 x 0.106 fF/um2 x (l + 2.08 um)(w - 0.001 um) | 2.187 fF |
| ngspice | 6514.5 | 4.255 | 0.5 x [0.106 fF/um2 x (l + 4.16 um) w + 0.0583 fF/um x 2 (l + 4.16 um + w)] | 4.255 fF |

Of the 2.068 fF between the two, the sidewall term is 1.911 fF. The longer head allowance (4.16 um against 2.08 um) adds 0.155 fF, and the full width 0.002 fF. The resistances agree with the hand formulas of the table above. The combined library gives 221.0 Ohm of head and 6322.4 Ohm of body at 27 C, 6543.4 Ohm in all. The ngspice library gives 6513.3 Ohm at zero bias, and its voltage coefficients add about 1 Ohm at 0.79 V.

## Which library the sign-off uses

`signoff sim signoff/driver-sky130.toml ac --corner tt`, run in the same session right after `make libraries`, gave 18.17490 dB and 723.9247 MHz, equal to the combined case above. It extracts the block itself, and its netlist was identical to `build/extracted/driver.spice`. That run took 3.9 s of wall time, its extraction included, at a load average of 5.6 on the shared 8-core machine. No other run of the project uses the ngspice library, and its figures here serve for comparison only. Only tt was compared. The other corners, the mismatch samples and the schematic netlists were not run under the ngspice library.
