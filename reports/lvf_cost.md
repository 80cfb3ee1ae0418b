<!-- Measured at commit bfec360, 2026-12-20 18:40 to 21:40 UTC. After `signoff extract signoff/wearout.toml` and `wearout job inv_1 a21oi_1 mux2i_1 xnor2_1 fa_1 nand3b_4 clkinv_8 nand2_1 nor2_1 buf_1 --workers 4`, tools/lvf_cost/measure.py (modes middle, rows and coarse) and tools/lvf_cost/sens.py were run with `taskset -c 4-7 build/venv/bin/python`, and their records are committed in tools/lvf_cost/records/. Every table below except the one of how each part is reckoned is printed, as it stands here, by `build/venv/bin/python tools/lvf_cost/analyse.py` from the committed records without simulation, and most figures of the text are printed beside them. The scripts differ from those of the measurement only in their command line, their folders, the checks of the records and the layout of what analyse.py prints, and the commit that brought them into the repository holds them as the measurement left them. -->
# Cost of LVF on the ten cells

## 1. Measurement

The decks were built by the project's own code, as `wearout library ... --lvf CELL` builds them at the aged corner (tt_025C_1v80_10y), on LVF grids of six points per axis taken from each committed NLDM grid (`lvf.plan_cell` with `Settings(points=6)` and no committed LVF grid). Every one of the 43 side states of the ten cells was timed on every slew row of its 6 by 6 grid with two decks of `lvf.lvf_deck`, one holding the first ten Monte Carlo samples of base seed 1 and one holding the first sample alone. A deck runs both edges of each of the row's six points as transients of their own, so the ten-sample deck holds 120 transients. The difference of the two decks gives the ngspice CPU of one case on that row, and the one-sample deck less one case gives the start of a session, the fixed cost of an ngspice session such as loading the models. One pair alone gives a noisy start (fa_1's ranged from 1.0 to 14.6 s), so each cell's start is the mean over all its rows and states, and the CPU of one case on a row is its ten-sample deck less that start, divided by ten.

The same pair of decks was run on every row of a 3 by 3 grid (`lvf.lvf_grid` with three points, because `Settings` refuses fewer than four). On the middle row of the 6 by 6 grid (row index 3) a deck of ten sensitivity cases, the nominal and the first device steps, was run beside the ten samples. Finally the whole sensitivity set of every state, the nominal and both steps of every device in sessions of 50 cases, was run on the middle row, and the devices that carry 99% of the first-order variance at each load midpoint of that row were picked with `lvf.stepped_devices`, as `lvf.plan_between` picks them.

Every deck went through `wearout.pool.Pool` with four workers on cores 4 to 7 and the result cache off, so that every deck ran. Each ngspice session ran one thread. The machine has eight cores of an Intel Xeon at 2.0 GHz without simultaneous multithreading, and other work was running on cores 0 to 3 whenever the load was looked at (load average near 8). Every case of every deck gave all its delays and slews. The runs are given below.

| Run | Decks | Transients | ngspice CPU (s) | Wall (s) | CPU use |
|---|---|---|---|---|---|
| middle row, 10 samples, 1 sample and 10 sensitivity cases | 129 | 10 716 | 4 727 | 1 197 | 0.99 |
| every 6 by 6 row, 10 samples and 1 sample | 516 | 34 056 | 18 842 | 4 758 | 0.99 |
| every 3 by 3 row, 10 samples and 1 sample | 258 | 8 514 | 5 296 | 1 345 | 0.98 |
| middle row, every sensitivity case | 64 | 18 612 | 8 770 | 2 212 | 0.99 |

The 86 sample decks of the middle row (ten samples and one sample of every state) ran twice, in the first and second runs. A single deck took 0.71 to 1.66 times its first CPU (median 1.05), while the 86 decks together took 2 587 s and 2 588 s. A single deck therefore scatters by about 30%, and the figures of a cell and the totals, which add many decks, are far steadier.

## 2. Measured CPU per transient

The table gives, per cell, the start of a session and the ngspice CPU of one edge transient without the start. A grid figure is the mean over every row and state of the cell. The CPU of a transient falls as the slew grows. In every cell one of the two smallest slews gives the costliest row, which takes 1.7 to 4.6 times the CPU of the cheapest.

| Cell | Devices | Side states | Session start, mean and range (s) | 6 by 6 grid (ms) | Costliest and cheapest row (ms) | 3 by 3 grid (ms) |
|---|---|---|---|---|---|---|
| inv_1 | 2 | 1 | 9.2 (8.3 to 10.6) | 69 | 146, 32 | 57 |
| a21oi_1 | 6 | 5 | 9.6 (7.4 to 12.9) | 155 | 214, 105 | 167 |
| mux2i_1 | 10 | 6 | 10.7 (6.9 to 14.2) | 195 | 286, 120 | 227 |
| xnor2_1 | 10 | 4 | 8.3 (6.1 to 10.3) | 254 | 333, 176 | 216 |
| fa_1 | 28 | 18 | 8.1 (1.0 to 14.6) | 710 | 977, 454 | 595 |
| nand3b_4 | 26 | 3 | 8.0 (4.1 to 12.1) | 471 | 611, 300 | 441 |
| clkinv_8 | 20 | 1 | 8.8 (7.0 to 10.5) | 290 | 408, 212 | 334 |
| nand2_1 | 4 | 2 | 6.8 (5.3 to 9.2) | 144 | 208, 82 | 71 |
| nor2_1 | 4 | 2 | 6.5 (5.8 to 7.9) | 133 | 176, 105 | 66 |
| buf_1 | 4 | 1 | 7.6 (6.5 to 9.4) | 157 | 218, 91 | 96 |

Counted by their transients, the 43 states cost 424 ms per transient on the 6 by 6 grids and 369 ms on the 3 by 3 grids, where the issue assumed the 350 ms of the NLDM build. A 3 by 3 grid holds the first and the last two NLDM points of each axis (`lvf.subset`), so two of its three rows lie at the largest slews, which are the cheapest. fa_1 costs ten times inv_1 per transient and holds 18 of the 43 states. inv_1's 69 ms lies near the 61 ms of the CI run of commit a481d89, whose figure was taken on a 4 by 4 grid with the starts included.

On the middle row the ten-case sensitivity decks cost within 4% of the ten-sample decks on the six cells whose set holds ten cases or more. On nand2_1, nor2_1 and buf_1, whose sets hold nine, they cost 10 to 20% more, which lies within the scatter of single decks. inv_1's set holds five cases and was not compared. The extrapolation takes a sensitivity case at the CPU of a sample.

The sensitivity runs of the whole middle row give the devices that a midpoint steps, those that carry 99% of the first-order variance of any table kind at its two grid points. The sessions of one midpoint slew step every device that one of its midpoints needs. The counts on the five load midpoints of the middle row of every state are given below.

| Cell | Devices | Stepped at one midpoint | Stepped in the session of the row |
|---|---|---|---|
| inv_1 | 2 | 2 | 2 |
| a21oi_1 | 6 | 3 to 4 | 3 to 4 |
| mux2i_1 | 10 | 4 to 6 | 5 to 6 |
| xnor2_1 | 10 | 4 to 6 | 4 to 6 |
| fa_1 | 28 | 5 to 11 | 6 to 11 |
| nand3b_4 | 26 | 7 to 18 | 17 to 18 |
| clkinv_8 | 20 | 20 | 20 |
| nand2_1 | 4 | 3 | 3 |
| nor2_1 | 4 | 3 | 3 |
| buf_1 | 4 | 4 | 4 |

Two devices is therefore a floor that no cell of more than two devices reached. clkinv_8 steps all 20, because its devices are parallel fingers between A and Y with near equal shares.

## 3. Extrapolation to the full run

Each state's cost on a row is its sessions times the cell's start plus its cases times the row's CPU per case. The library batches 50 cases to a session (`--batch`), and the samples and sensitivity cases of a row share its sessions, so 200 samples fill four sessions and the 1 + 2n sensitivity cases of a cell of n devices take the sessions after them. The parts of the run are counted as below.

| Part | Cases and points of one side state | How its CPU is reckoned |
|---|---|---|
| Monte Carlo, 6 by 6 | 200 samples at 36 points, both edges | measured CPU per case of each row |
| Sensitivity at the grid points | 1 + 2n cases at 36 points | as a sample, in the sessions after the samples |
| Midpoints, every device | 85 midpoints on 11 midpoint slews, 1 + 2n cases each | per point, the row's mean at a grid slew and the mean of the two rows around a middle slew |
| Midpoints, two devices | the same with 5 cases | as above |
| Midpoints, middle-row pick | the same with the devices picked on the middle row in every session | as above |
| Second seed | 200 samples at 36 points, on inv_1, a21oi_1, nand3b_4, nand2_1 and buf_1 | as the Monte Carlo; its sensitivity and midpoint decks equal the first run's in text, so they come from the result cache where it is kept |
| Monte Carlo, 3 by 3 | 200 samples at 9 points | measured CPU per case of each 3 by 3 row |

The midpoints of one slew share their sessions of 50 cases. That slew is one of the five middle slews (11 points) or one of the six grid slews (5 points), and its sessions step every device that any of its midpoints needs. No midpoint was simulated, so their CPU per point is taken from the grid rows. The wall time assumes eight cores at a CPU use of 0.95, so one hour of wall time holds 7.6 CPU hours.

The table gives the transients and ngspice CPU of each part for all 43 states. Its transient counts agree with those of the wearout-corners architecture, section 11 (619 000, 112 000, 264 000 and 173 000), while its CPU replaces that section's range of 20 to 114 CPU hours by measured rates.

| Part | Transients | ngspice CPU (h) | Wall on 8 cores (h) |
|---|---|---|---|
| Monte Carlo, 6 by 6 | 619 200 | 75.4 | 9.9 |
| Sensitivity at the grid points | 111 672 | 18.5 | 2.4 |
| Midpoints, two devices | 36 550 | 5.4 | 0.7 |
| Midpoints, middle-row pick | 111 010 | 16.1 | 2.1 |
| Midpoints, every device | 263 670 | 43.2 | 5.7 |
| Second seed, five cells | 172 800 | 11.5 | 1.5 |
| Whole run, midpoints of two devices | 940 222 | 110.7 | 14.6 |
| Whole run, midpoints of the middle-row pick | 1 014 682 | 121.4 | 16.0 |
| Whole run, midpoints of every device | 1 167 342 | 148.5 | 19.5 |
| Monte Carlo, 3 by 3, for comparison | 154 800 | 17.1 | 2.2 |

The table gives each part per cell in CPU hours. The sums hold the Monte Carlo, the sensitivity at the grid points, the midpoints at the stated end and the second seed.

| Cell | One sample (CPU s) | Monte Carlo | Sensitivity | Midpoints, two devices | Midpoints, middle-row pick | Midpoints, every device | Second seed | Sum with the pick |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 6 | 0.34 | 0.02 | 0.04 | 0.04 | 0.04 | 0.34 | 0.74 |
| a21oi_1 | 62 | 3.43 | 0.28 | 0.33 | 0.46 | 0.62 | 3.43 | 7.60 |
| mux2i_1 | 92 | 5.11 | 0.60 | 0.47 | 0.83 | 1.35 | none | 6.54 |
| xnor2_1 | 77 | 4.28 | 0.48 | 0.34 | 0.64 | 1.11 | none | 5.40 |
| fa_1 | 937 | 52.08 | 15.05 | 3.47 | 10.70 | 35.34 | none | 77.83 |
| nand3b_4 | 105 | 5.82 | 1.58 | 0.41 | 2.48 | 3.70 | 5.82 | 15.69 |
| clkinv_8 | 22 | 1.22 | 0.25 | 0.09 | 0.58 | 0.58 | none | 2.06 |
| nand2_1 | 22 | 1.25 | 0.07 | 0.11 | 0.14 | 0.16 | 1.25 | 2.70 |
| nor2_1 | 21 | 1.15 | 0.07 | 0.10 | 0.13 | 0.15 | none | 1.35 |
| buf_1 | 12 | 0.68 | 0.04 | 0.06 | 0.09 | 0.09 | 0.68 | 1.49 |
| all ten | 1 356 | 75.35 | 18.45 | 5.43 | 16.09 | 43.15 | 11.51 | 121.40 |

## 4. Three hours on eight cores

The whole run cannot end within three hours on eight cores. Three hours at a CPU use of 0.95 hold 22.8 CPU hours, and the run needs 110.7 to 148.5 CPU hours, 14.6 to 19.5 hours of wall time, by the number of devices stepped at the midpoints (121.4 CPU hours and 16.0 hours with the middle-row pick). The Monte Carlo of 200 samples on the 6 by 6 grids alone needs 75.4 CPU hours, 9.9 hours of wall time, and fa_1 takes 52.1 of them, because it holds 18 states at 710 ms per transient. fa_1 alone needs 70.6 to 102.5 CPU hours, 64 to 69% of the whole. The nine other cells need 40.1 to 46.0 CPU hours, 5.3 to 6.1 hours of wall time, so they would not end within three hours without fa_1 either, and their Monte Carlo alone (23.3 CPU hours) already fills the three hours. The midpoints are the one part whose size the grid runs decide, from 5.4 CPU hours if two devices are stepped to 43.2 if every device is, 35.3 of which fall on fa_1. With the devices picked on the middle row they need 16.1 CPU hours, since clkinv_8 then steps every device and nand3b_4 17 or 18 of its 26.

One Monte Carlo sample of all 43 states costs 1 356 CPU seconds on the 6 by 6 grids and 307 on the 3 by 3 grids, with the starts of four sessions per row spread over 200 samples. The issue reckoned 270 CPU seconds for the 3 by 3 grids. Sample counts were kept at 200 throughout.

## 5. Not measured

The following were not measured, and the figures above stand on the assumptions given.

- The full run, and every sample past the tenth. A sample is taken to cost what the first ten cost.
- Any midpoint. The CPU of a midpoint is taken from the grid rows, and the devices that carry 99% of the variance were picked on the load midpoints of the middle row only.
- The spread of CPU over the loads of a row, since each row's figure is a mean over its six loads.
- Python time outside ngspice, except the deck writing of `lvf.plan_cell`, which took 322 to 342 s for the ten cells on one thread, 205 to 216 s of it on fa_1. Collecting the results, writing the records, the class rows and `lvf.plan_between` were not timed.
- A run on eight workers, on the Dask farm or on CI's two cores. The CPU use of 0.95 is assumed, against the 0.98 to 0.99 of the four-worker runs above.
- The NLDM characterisation, the benches, signoff and the statistical paths of `designs/paths.v`.
