# wearout-corners

wearout-corners turns a device ageing model into end-of-life timing corners for the sky130_fd_sc_hd standard cells. Every transistor of a cell is given the stress that it sees under an input activity profile, the stress is turned into a threshold-voltage shift and a mobility loss, and the shifted transistors are written back into the cell netlist. The aged netlists are then characterised in ngspice beside the fresh ones, to give a Liberty corner with NLDM and LVF tables next to a fresh base corner.

## 1. Design

The flow is made of the steps below. Each step reads what the step before it wrote, so a step can be rerun alone. The table gives the state of each step in this release.

| Step | Input | Output | State |
|---|---|---|---|
| Extract | kit cell layout | C-extracted netlist (`signoff extract`) | built |
| Classify | cell netlist, activity profile | seconds per device in BTI, HCI, drive, OFF and idle | built |
| Age | durations, ageing model card | dVth and mobility loss per device | built |
| Inject | cell netlist, shifts, calibration | aged netlist with `wo_` devices | built |
| Bench | inverter netlist | VINV, peak current, power-law fits | built |
| Characterise | fresh and aged netlists, shipped Liberty header | NLDM tables, Liberty files | built for the ten cells (`make library`); CI builds five |
| Time paths | gate-level design, written Liberty, netlists | path delays of OpenSTA against ngspice | built for the CI sample |
| Vary | aged netlists, defect statistics, calibration record | LVF sigma tables of the aged corner | built for inv_1; the other nine cells not yet |

### 1.1 Activity window

An activity profile gives each input pin a signal probability and a toggle rate. The classifier simulates one window of it and scales the window to the lifetime. The window holds `window_events` toggles of the fastest pin. Each other pin gets the even toggle count nearest to its rate times the window, so that every pin ends the window at the level it started at, and its edges are placed so that its high time over the window equals its probability. The dwells between edge starts are quantiles of an exponential distribution above a floor of `min_dwell_edges` edges, scaled to sum exactly to the high and low times. The seed orders the dwells, picks the start level and sets where the window cuts the cycle, so it moves only the joint states of several pins. A pin that would toggle fewer than twice per window (a select pin at a hundredth of the data rate, say) is held static instead. The window is then simulated once per level of each such pin, one after the other in one transient, and each window is weighted by the probability of its levels. A profile whose probability and rate cannot both be met with the dwell floor is refused, naming the pin. The generator checks its own stimulus before use: every pin's high time must lie within one simulator step of its target and its toggle count must equal the even count.

Stimulus times are written to full precision. Six digits had quantised a 32 us window to 100 ps, so 0.04 ns edges came out with zero width.

### 1.2 Classifier

The classifier runs one transient of the cell under the activity profile, flattened so that every net and every channel current can be saved, and samples it at a fixed step. Inputs drive the cell through 1 ohm, and the simulator step is held below a twentieth of an input edge. That cap is scaled by the square root of 0.8, so that no input corner at a round time lies a whole number of capped steps after another. On such a lattice a run of 1118 capped steps on nand3b_4 ended 4e-21 s short of an input corner, and ngspice stopped with a time step too small. A device is on while its gate drive exceeds its VTH at the sample's source-bulk bias, taken by linear extrapolation at the peak transconductance of a lone device at 50 mV drain bias and measured at 0, 0.4, 0.8 and 1.2 V of bias. Drain and source are told apart by potential at every sample. The states are those of the Inverter stress study, section II, with one more for a conducting device that only drives its load.

| State | Condition | Mechanism (nfet, pfet) |
|---|---|---|
| BTI | on, abs(VDS) at most the larger of 0.1 V and abs(VGS) - abs(VTH) | PBTI, NBTI |
| HCI | on, abs(VDS) above that, crowbar above 100 nA | HCI |
| drive | on, abs(VDS) above that, no crowbar | none |
| OFF | off, abs(VDS) at least 0.1 V | OFF-state |
| idle | off, abs(VDS) below 0.1 V | none |

The split between BTI and the saturated states is the saturation voltage. A stacked nfet of nand3b_4 with its gate held high conducts at 0.10 to 0.14 V of VDS with 1.1 to 1.6 V of gate drive while the stack switches. It is in the linear region and sees gate stress, so it books BTI.

The crowbar of a device is the widest path of channel current from VPWR to VGND through it, within its channel-connected stage. Each device passes current only from its higher to its lower terminal, up to its own channel current, so a device that only charges a load or shares charge with an inner node carries no crowbar. For an inverter this is the smaller of the pull-up and pull-down currents. Channel currents are used rather than rail currents, because the rail currents carry about 12 uA of gate displacement current at a 0.1 ns edge.

The stress voltage is the profile's supply (`supply_v`), or the corner supply where the profile sets none. A BTI sample counts at abs(VGS) and an OFF sample at abs(VDS), each as a ratio of that supply clipped to 0 to 1, and HCI counts at the supply, as in case B of the Inverter stress study, section II. Each sample is mapped to the corner supply with TN = T (VN / V)^(m / n) of the Hot-carrier ageing of nano-devices, equation 2, with the sums taken in log space. Threshold and mobility follow their own exponents, so each state carries two equivalent times. A copy of the default profile with `supply_v = 1.98` therefore ages inv_1's pfet by 54.8 mV, where the default gives 27.5 mV (`wearout classify` of the extracted inv_1 at commit 7d1e20c). By hand, NBTI gives 30 mV x 1.1^6.2 x 0.5^0.2 = 47.2 mV and OFF-state stress 2 mV x 1.1^17.3 x 0.5^0.437 = 7.7 mV. Note that with 0.1 ns input edges inv_1 books no HCI at all, because the Miller bump holds its output above VPWR while both networks could conduct. HCI appears at slower edges. Because HCI counts at full stress once a path carries more than 100 nA, the booked HCI time depends strongly on that limit; this and the other open weaknesses of the classifier stand on `signoff/pending` with their measured size.

### 1.3 Ageing model card and aged netlists

The kit ships no ageing model, so `models/ageing/sky130_default.toml` holds C, m and n for each mechanism, device type and quantity, the defect-centric reference and the classifier thresholds. Each value cites its source or states why it is assumed. The default activity profile (`models/activity/default.toml`) has every input at signal probability 0.5 and 50 MHz, with 0.1 ns edges, over a lifetime of 10 years. The generated subcircuits `wo_nfet_01v8` and `wo_pfet_01v8_hvt` (in `build/models/ageing_devices.spice`) are the kit devices with `dvth` added to `delvto` and `mulu0 = 1 - dmu`. At zero shift they reproduce the kit devices exactly.

The netlist reader takes numbers with the scale suffixes of ngspice (t, g, meg, k, mil, m, u, n, p, f, a), and refuses any other letters after them, because ngspice would skip them silently (47.68fF reads as 4.768e-14). Inline comments end a line where ngspice ends it (`;` and `//` anywhere, `$` after a blank), and the aged writer puts the knobs ahead of them. A device with `nf`, `m` or `mult` other than 1 is refused, because VTH and the calibration assume one device of the drawn size. The job measures each aged device from the knobs read back from the written netlist.

A requested shift is defined as the DC method measures it: the change of VTH at peak transconductance and the relative loss of peak transconductance, in a sweep of the device alone at 50 mV drain bias. The two knobs interact and do not map one to one (a `dvth` of 37 mV moves the extracted VTH of the 1/0.15 pfet by only 32 mV), so each device type and geometry has a calibration in which each measured quantity is a quadratic in the two knobs (a linear 2 by 2 part, the two squares and their product), fitted exactly from a base sweep and five sweeps at a third and the whole of the checked range of each knob and at both together. The knobs of a request come from Newton steps that start at the linear part's solution, and a request that 20 steps do not meet is refused. The measured loss bends with both knobs: the 1/0.15 pfet loses 0.148, 0.266 and 0.397% of its peak transconductance at 14, 28 and 56 mV of `dvth` alone, and 2.02% at a `dmu` of 0.025 against 16.62% at 0.2. A linear calibration fitted at the seven-cell job's pfet range of 55.91 mV therefore gave a21oi_1's X3 and mux2i_1's X5 (26.1 mV, 1.87% loss) a loss 5.5% short of the request, 1.094 times the DC check's bound, and the quadratic one 0.035 of it at worst over the seven cells (`wearout job` on the job code of commit 3577fee and of commit 84c11fa). The job holds every aged device to that bound. The aged netlist records every device's request as a comment line beside its knobs.

The checked range of a device type is the largest of the card's shift over the lifetime, the inverter bench's largest request, and the drawn reach of every device of the job, which is its mean request plus six closed-form sigmas of the defect-centric law (section 1.10). The job therefore classifies first, widens the range, and calibrates at it. With the seven cells of `make job` the pfet range is 55.91 mV, set by the drawn reach of fa_1's 0.42/0.15 pfet X2, and the nfet range stays at the card's 31.00 mV. The aged inv_1 pfet (mean 27.55 mV, sigma 3.27 mV) reaches 47.17 mV, where the card alone gave 37 mV. The job writes its calibrations and ranges to `calibration.json` in the aged corner's folder (`build/tt_025C_1v80_10y/` under the default profile, section 1.11), and every later step that sets knobs (the LVF decks, the injector bench) reads that record. The injector bench checks the record at one third and the whole of the range and at both drawn ends of every aged device of its cell.

| Geometry (um) | Cells |
|---|---|
| nfet 0.65/0.15 | inv_1, a21oi_1, mux2i_1, xnor2_1, fa_1, nand3b_4, nand2_1, nor2_1 |
| nfet 0.42/0.15 | fa_1, clkinv_8 |
| nfet 0.52/0.15 | buf_1 |
| pfet 1/0.15 | all but buf_1 |
| pfet 0.42/0.15 | fa_1 |
| pfet 0.79/0.15 | buf_1 |

### 1.4 Inverter bench

The bench measures VINV, the input voltage at which VOUT equals VIN, and IDC, the supply current there, which the Inverter stress study, section III, calls the peak current. Both come from a DC sweep of the extracted inv_1, and again from the self-biased inverter (a 1 Mohm resistor from output to input), which must agree within 1 mV and 1%. Every variant of the inverter is a renamed copy of the cell with its own knobs, and all of them share one swept input in one deck.

The power-law study follows the Inverter stress study, section III.C. The S0V1 sequence (300 s low, 30 s self-biased, 300 s high) is applied at four stress voltages for 1 to 10 iterations. The voltages run from 2.0 V up to the highest 10 mV step at which no device asks for more than 20% mobility loss after ten iterations, which is 2.4 V with the default card. The DC check of the injector covers mobility loss up to that cap, and a request beyond the checked range is refused with the device and the mechanism that gives most of it. Durations come from the classifier at the stress supply, shifts from the card through the time mapping, and VINV and IDC are measured at 1.8 V. Each stressed point is simulated a second time with shifts evaluated directly as C V^m T^n at the stress voltage. The two VINV must agree within 0.1 mV.

The VINV shift is fitted as A V^m t^n with lmfit and extrapolated to 1.8 V and ten years, against a direct run of ten years of S0V1 at 1.8 V that no fit sees (10% of the direct shift or 1 mV). Threshold and mobility of each device are also fitted on their own, extrapolated and simulated. With the default card the VINV shift of the stressed points changes sign inside the stress range, so the single law is reported as a miss with its data (finding R4), while the per-device laws land 0.10 mV from the direct run of -1.97 mV (`reports/inverter_bench.md`). Two single-knob runs check the separation of section III.A of the same study: a threshold shift of one device must move VINV within 25% of the hand estimate (gm_n dVth_n - gm_p dVth_p) / (gm_n + gm_p), and an equal mobility loss of both devices must cut IDC at least five times more, in relative terms, than it moves VINV. Exponent recovery fits synthetic stress data from three known laws with 3% relative fluctuation and must return m and n within 5% and C within 20%.

### 1.5 Job pool

Simulations run through a joblib pool with one ngspice process per worker, each held to one thread by a `.spiceinit` in its own run folder. A run is cached under the SHA-256 of its deck text and of every file that the deck includes, with the project's own folder taken out of the paths, so that signoff's copy of the project for a planted fault finds every entry whose deck and files it has not changed. The cache keeps every value that ngspice printed, and a failed run is never stored. Every deck of a step goes to one pool run, so that the workers stay busy, and the job prints each step's ngspice CPU time over its wall time times the workers.

A pool run of eight decks or more prints one line at every tenth of its decks, so that a CI log holds ten lines and no redrawn bar. The line gives the decks done of all, those from the cache, any that failed, the ngspice CPU time so far, the CPU use so far and the time left, estimated as if the remaining decks took as long as the finished ones. The last line gives the whole time instead. Because the costliest decks start first, early estimates run high. A line of the run at the end of this section reads as follows.

    pool: 4 of 11 decks (36 %), 0 from the cache, 52.5 s of ngspice CPU, CPU use 0.83, about 55 s left

The same decks can run on a Dask cluster, such as the characterisation farm, in place of the local processes. `--scheduler ADDRESS` on `wearout job`, `library`, `grids`, `lvf-grids`, `seeds` and `classify`, or else the environment variable `WEAROUT_SCHEDULER`, names the cluster's scheduler (`tcp://HOST:8786`), and the decks then go through joblib's dask backend. Without either, the local pool runs. The cluster must meet the requirements below.

| Requirement | Reason |
|---|---|
| every worker runs one thread (`dask worker --nthreads 1`) | two decks in one process would share its run folder and its account of child CPU time |
| the work tree with `build/cache` and `build/runs`, and the kit under `$PDK_ROOT`, at the same absolute paths on every host | decks include their models and netlists by absolute path, and every worker reads and writes the one cache |
| the project's virtual environment and ngspice 45 on every host | workers import `wearout.pool` and run ngspice in batch mode |

Each pool run connects a client, checks the cluster and closes the client when the run ends. The check fails the run when the scheduler has no workers, when a worker runs more than one thread, or when a worker cannot read back a token file that the run has just written to the cache and run folders. A scheduler that cannot be reached fails the run after three tries, and the pool never falls back to local processes. Each try lasts distributed's connect timeout (`distributed.comm.timeouts.connect`, 30 s by default), because its client counts no tries of its own. `--workers` is refused together with a scheduler, since the cluster's workers set the count, and the CPU use is reckoned on the number of workers at the start of each run. Run folders on a farm are `build/runs/HOST/worker-PID`, because process IDs repeat across hosts, and each keeps its `.spiceinit`, so ngspice runs one thread there too.

Under Slurm the scheduler can be started with dask-jobqueue from a Python session on a login host, which must stay open for the whole job. `SLURMCluster(cores=8, processes=8, memory="16GB")` gives eight single-thread workers per Slurm job, `cluster.scale(jobs=4)` asks for four such jobs, and `cluster.scheduler_address` is the address to pass. The job script must activate the project's virtual environment on the compute host. A scheduler started with `dask scheduler`, with workers started by `srun dask worker ADDRESS --nthreads 1`, serves as well. The job is then run from the work tree on shared storage.

    build/venv/bin/python -m wearout library inv_1 --lvf inv_1 --scheduler tcp://HOST:8786

Only clusters on this machine have been run. `tests/test_farm.py` starts a `distributed.LocalCluster` of two single-thread worker processes, runs three resistor dividers and a raw-file sweep through it and through the local pool, and requires identical measures, printed values and vectors, then a second run wholly from the cache. At commit ae94524, `wearout seeds inv_1 nand2_1 --scheduler tcp://127.0.0.1:38786`, against a scheduler and two workers started with `dask scheduler` and `dask worker --nthreads 1 --nworkers 2` on the same two cores (`taskset -c 6,7`), ran its 11 decks in 79 s with 131 s of ngspice CPU (CPU use 0.83). Its 11 cache entries were identical to those of the same command with `--workers 2` (125 s of ngspice CPU in 71 s, CPU use 0.88), and a second farm run took all 11 from the cache. A third worker, started in a mount namespace of its own with an empty tmpfs over `build/cache`, was refused by the token check. No Slurm cluster, dask-jobqueue, second host or real farm has been run, so shared storage across hosts, the host-split run folders and the Slurm recipe above are untried.

### 1.6 Library step

The library step writes one Liberty file per corner, `wearout_hd__tt_025C_1v80` (fresh) and `wearout_hd__tt_025C_1v80_10y` (aged ten years under the default profile), from the fresh and aged netlists of section 1.3. Both corners are characterised by the same code. The header is read from the kit's shipped tt_025C_1v80 Liberty with liberty-parser: units, the eight delay and slew thresholds, `slew_derate_from_library`, operating conditions, voltage maps and the normalised driver waveform, which must be the straight ramp over the slew thresholds. Each cell's area, footprint, pins, pg_pins, functions and timing groups (related_pin, timing_sense, timing_type, `when`) are carried over. No table value is taken from the kit.

The side states of a timing group are the levels of the other inputs at which an edge of the related pin moves the output with the group's sense, found from the output's function by the Boolean difference. A state that does not switch the output is never simulated. The default group of each shipped group holds, entry by entry, the slowest of its states in each of cell_rise, cell_fall, rise_transition and fall_transition. A group with two or more states is also written once per state, with that state's `when` and its own tables, so that a hold path sees the fast state. a21oi_1 B1 to Y, for example, has the states A1 A2 = 00, 01 and 10.

Each side state of each corner is one deck (`decks/arc.sp`), which loads the device models once and runs one transient per grid point. The related pin rises and then falls on the library's ramp, whose full swing lasts the slew times the derate over the share of the swing between the slew thresholds (slew / 0.6 here). Delay is taken between the input and output thresholds, and slew between the slew thresholds, divided by the derate. The deck of a pin's first state also measures the pin's rise and fall capacitance as the charge drawn from the driver over the swing, at the middle slew of the grid and its lightest load. The settings below control the accuracy and cost of each transient.

| Setting | Value | Reason |
|---|---|---|
| step cap | the larger of 5% of the input swing time and 2 kohm times (load + 1 fF), over 25 | the output of a slow, lightly loaded point switches inside the input ramp; a cap of a twentieth of the ramp alone gave 150 ps of error on inv_1 |
| ramp corners | every quarter of the swing | the simulator restarts small steps across the edge |
| settling window | swing + 100 kohm times (load + 5 fF) + 500 ps | an output edge that does not end within 80% of it is an error |

Against a reference run with steps below 0.25 ps on inv_1's 7 by 7 grid, these settings gave errors below 0.11 ps. A measurement that fails, an output that does not settle, or a non-positive slew is an error that names the corner, cell, arc, side state and grid point. Nothing is written for it, and a failed run is never cached.

The index grids start from the shipped 7 by 7 grid of each group. `wearout grids CELL` refines them once per cell and writes `models/grids/CELL.toml`, which the build reads. Each round simulates every state of both corners on the grid with every interval's midpoint added, on both axes, and looks each midpoint up bilinearly from the grid's own points. Every interval where a lookup misses the direct run by more than 5% or 2 ps, whichever is larger, gains its midpoint, and the next round checks the new grid until none misses. The shipped points are kept, so the kit comparison sees the same points. The study's misses before and after are in `reports/grid_study.md`.

`wearout library CELL ...` characterises the cells at both corners, with every deck of every cell and corner in one pool run, and writes `build/liberty/wearout_hd__CORNER.lib`. The first line of each file names its generator and run. `liberty/` holds a sample of inv_1 at both corners, which signoff holds to the one just built (`[[rebuilt]]`, 1% or 0.5 ps). A cell whose model misses a bound of signoff's arcs check is taken out of the library (`CI_CELLS` in the `Makefile` and the cells of the configuration) and stands on `signoff/pending` as `wearout_ci:liberty:CELL/CORNER/present` with its measured error. No cell of the CI sample misses now.

### 1.7 Library mapping

Every Liberty that the project writes must be usable by synthesis. `wearout map LIB [LIB ...]` maps `designs/mapping.v` onto each library with Yosys (`synth`, then `abc -liberty`) and counts the cells of the mapped module. The design (`mapping_small`) contains a 4-bit adder, a 2:1 mux and an and-or-invert gate, and comes to 56 cells on inverters and 2-input NANDs. Each library is mapped in its own folder `build/mapping/<file stem>/`, which holds the Yosys script, the log and the JSON netlist. The command prints one line of cell counts per library and exits with 1 if any library fails.

A library fails when any of the conditions below holds.

| Condition | Example |
|---|---|
| Yosys exits non-zero, or its or ABC's output has an `ERROR:` or `cannot` line | `ABC failed with status B` |
| the mapped module holds no cell | outputs wired straight to inputs |
| a cell of the mapped module is not a cell group of the library | `$_AND_`, `$_DFF_P_` left by Yosys |
| the Liberty, the design, the netlist or `yosys` is missing or unreadable | a Liberty with no cell group |

ABC of Yosys 0.69 refuses a library of fewer than three cell classes (`Library with only 2 cell classes cannot be used`), and it mapped no library without a buffer. With inv_1, a21oi_1 and nand3b_4 alone, and again with nand2_1 added, it stops with status B. Once buf_1 is added as well, the design maps.

The script switches off the merged SCL cache of Yosys (`libcache -scl -disable`). Yosys 0.69 reused the cached SCL of a Liberty rewritten in place with the same size and modification time, and mapped with the functions of the old file.

### 1.8 Timed paths and SPEF

Every written corner is also checked on whole paths. `designs/paths_ci.v` (module `paths_ci`) is a self-written gate-level design of the CI sample's cells: a 4-bit ripple-carry adder, whose carry passes an a21oi_1 and an inv_1 per bit, and a four-stage mux chain of nand2_1 and nand3b_4. 29 of its 90 nets drive two or more inputs. `designs/paths.v` (module `paths`) does the same on the ten-cell library with a chain of fa_1 COUT and a chain of mux2i_1. Each design has a path set (`designs/paths_ci.toml`, `designs/paths.toml`) that names its paths and gives the Liberty and netlists of each corner, the input slew and the output load. The paths of the CI design are listed below.

| Path | Start | End | Stages | Cells on the path |
|---|---|---|---|---|
| carry | cin | cout | 9 | a21oi_1 (A1) and inv_1 per bit, buf_1 |
| generate | a0 | cout | 11 | nand2_1, inv_1, a21oi_1 (B1, side state `!A1&A2`), then the carry chain of bits 1 to 3 |
| mux_chain | din | mout | 10 | buf_1, eight nand2_1, buf_1 |
| mux_data | d2 | mout | 7 | nand3b_4 (B), five nand2_1, buf_1 |

A path is sensitised before it is timed. The primary inputs in the input cone of the end, other than the start, are tried in binary count order, and every other input is held low. The first case is taken in which the end toggles with the start, every stage back from the end has exactly one toggling input, and the path passes every pin that the path set lists under `through`. Every side input on the path is then constant, so the edge reaches the end along exactly one path. A path that no case sensitises is refused with the inputs that were tried.

Each net carries one lumped wire capacitance of 0.5 fF plus 0.8 fF for every fan-out pin (each cell input and output port that the net drives). `wearout/spef.py` writes it as SPEF, one `*D_NET` per net with its `*CONN` section, the capacitance on one inner node, and a 0 ohm `*RES` from every pin of the net to that node. Without the resistors OpenSTA 3.1 left the load pins out of the network, reported them as partially unannotated and dropped their pin capacitance. Units are declared as 1 NS, 1 FF and 1 OHM, and no name map is used.

`sta/paths.tcl` times the paths in OpenSTA from a setup file that the bench writes. It reads the corner's written Liberty, the design and the SPEF, requires `report_parasitic_annotation` to find no unannotated driver, and sets the constraints below. It then reports the max and the min path from each edge of the start to the end, and both must pass exactly the pins of the sensitised path. A `Warning` or `Error` line anywhere in its log fails the run.

| Constraint | Value |
|---|---|
| `set_input_transition` | 0.1 ns on every input, between grid points of every cell |
| `set_load -pin_load` | 5 fF on every output |
| `set_case_analysis` | the sensitising level on every input but the start |
| `set_disable_timing` | the arcs from the side inputs of every stage of the path |

With every side input held, the `when` condition of each conditioned group is constant. OpenSTA 3.1 disables every group whose condition is false and, where one condition is true, the default group of the same pins, so each stage takes its delay from the side state that ngspice sees. `sta_cond_default_arcs_enabled` is therefore left at its default of 1. In the generate path of the fresh corner, `report_dcalc` gives 110.57 ps for a21oi_1 B1 falling with A1 low and A2 high, at 42.18 ps of input slew into 3.72 fF. A bilinear lookup by hand gives 110.53 ps from the `!A1&A2` group and 133.19 ps from the default group. `tests/test_paths.py` repeats the check on a made-up library whose three side states differ by a quarter each.

OpenSTA 3.1 takes the slew of a driver pin as the largest (max paths) or smallest (min paths) over every arc into it, including arcs from inputs that case analysis holds and groups whose condition is false. The arcs from side inputs are therefore disabled. Without that, the max path of carry falling came to 1044.8 ps and that of generate falling to 1195.6 ps on the fresh corner, against 1017.0 ps and 1161.4 ps in ngspice, and the min path of carry rising fell to 850.0 ps. The groups of the path's own arc cannot be disabled one by one, so a stage on a conditioned arc passes the slowest group's slew on to the next stage in the max path. The bench takes the max path as the STA delay and prints the min path beside it (`_sta_min_ps`).

`decks/path.sp` simulates the whole design in ngspice for each path. Every cell is instantiated from `build/<corner>/<cell>.sp`, the netlist that its Liberty was characterised on, and the bench's own cell from the netlist that signoff hands over (the same file). Models come from the same lines as the arc decks, and the wire capacitance and output loads are those of the SPEF and the constraints. The start is driven by the library's ramp of 0.1 ns (a full swing of 166.7 ps), the other inputs are held at their case levels, and each edge is a transient of its own from the operating point. Delay is taken from the start's 50% crossing to the end's. The settings below control each transient.

| Setting | Value | Reason |
|---|---|---|
| step cap | 2 ps | against steps of 0.25 ps no path delay moved by more than 0.04 ps |
| settling window | swing + 500 ps + the larger of 200 ps per stage and twice the STA delay | the carry chain of fa_1 takes about 300 ps per stage |
| settled end | the end edge ends within 80% of the window, and the end lies within 10% of its rail at its close | an edge cut off by the window would give a wrong delay |

`wearout bench paths` runs both tools at the corner that signoff names and prints, per path and start edge, `paths_<path>_<edge>_sta_ps`, `_sta_min_ps` and `_spice_ps`. Its figure `paths_error_ratio` is the worst |STA - ngspice| over 10% of the ngspice delay, over every path and edge, and the spec row `paths` of `signoff/wearout_ci.toml` holds it to at most 1. `--paths designs/paths.toml` selects the ten-cell design, whose row in `signoff/wearout.toml` waits for the library in `build/library/`. A missing tool, file or report line, an unsensitised path, a path that OpenSTA times through other pins, or a failed or unsettled simulation ends the bench with an error and no figure.

The table below gives the delays of `signoff run signoff/wearout_ci.toml` at commit 86f73f4, on the CI library written at commit 9bbed11. The worst path is mux_data rising at both corners, with `paths_error_ratio` 0.328 (fresh) and 0.330 (aged). Both mux paths come out about 3.2% fast in OpenSTA, and the adder paths lie within 1.5%. The whole run took 429 s on two cores (`taskset -c 0,1`), and the bench alone (`signoff sim signoff/wearout_ci.toml paths --corner CORNER`) took 55 s at the fresh corner and 50 s at the aged one.

| Corner | Path | Start edge | OpenSTA max (ps) | OpenSTA min (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | carry | rise | 904.0 | 904.0 | 908.7 | -0.52 |
| tt_025C_1v80 | carry | fall | 1022.7 | 1022.7 | 1017.0 | +0.56 |
| tt_025C_1v80 | generate | rise | 1049.5 | 1047.4 | 1052.3 | -0.26 |
| tt_025C_1v80 | generate | fall | 1178.0 | 1157.9 | 1161.4 | +1.43 |
| tt_025C_1v80 | mux_chain | rise | 739.9 | 739.9 | 764.7 | -3.24 |
| tt_025C_1v80 | mux_chain | fall | 732.0 | 732.0 | 755.7 | -3.14 |
| tt_025C_1v80 | mux_data | rise | 522.1 | 522.1 | 539.8 | -3.28 |
| tt_025C_1v80 | mux_data | fall | 498.1 | 498.1 | 514.4 | -3.16 |
| tt_025C_1v80_10y | carry | rise | 952.8 | 952.8 | 959.2 | -0.66 |
| tt_025C_1v80_10y | carry | fall | 1089.4 | 1089.4 | 1083.5 | +0.55 |
| tt_025C_1v80_10y | generate | rise | 1106.8 | 1104.5 | 1112.1 | -0.48 |
| tt_025C_1v80_10y | generate | fall | 1255.4 | 1234.0 | 1238.3 | +1.39 |
| tt_025C_1v80_10y | mux_chain | rise | 784.1 | 784.1 | 810.3 | -3.23 |
| tt_025C_1v80_10y | mux_chain | fall | 773.2 | 773.2 | 798.3 | -3.15 |
| tt_025C_1v80_10y | mux_data | rise | 551.6 | 551.6 | 570.4 | -3.30 |
| tt_025C_1v80_10y | mux_data | fall | 524.1 | 524.1 | 541.5 | -3.22 |

### 1.9 SDF

`wearout sdf LIB [LIB ...] --design D --top T [--spef S] --slew X --load Y` writes the SDF of a gate-level design on each written Liberty with OpenSTA 3.1 (`sta`) and checks the delays that a reader of that file gets. A first sta session reads the Liberty, the design and the SPEF where one is given, sets the input transition of every input (ns) and the load of every output (pF), and writes the SDF to `build/sdf/<file stem>.sdf` with six decimals. The project then puts the conditioned entries of that file in order, as the next paragraph tells. A second, fresh session reads the Liberty, the design and the SDF back, reports the annotated arcs, and reports with report_edges the annotated delay of every arc set of each pin pair that has a COND entry. The Tcl of both sessions is `sta/sdf.tcl`, and their scripts and logs are kept in `build/sdf/<file stem>/`.

Every when-conditioned timing group of section 1.6 carries an `sdf_cond` of the same levels (`A1 == 1'b0 && A2 == 1'b0`), and sta writes it as a COND entry. sta writes the arc sets of a pin pair in the reverse of their Liberty order, so with the default group first, as the Liberty writer puts it, the IOPATH without COND comes after the pair's COND entries. A reader applies an IOPATH without COND to every arc set of its pin pair, and a later entry overrides an earlier one; OpenSTA's read_sdf does both. In each CELL, the IOPATH without COND of a pin pair that has COND entries is therefore moved ahead of the first of them, and the file is read again to show that it holds the same entries. On read-back, every arc set of such a pin pair must then hold the entry meant for it, its own COND entry or, for the default set, the entry without COND, within 0.001 ps, min and max, both edges. A set whose state has no COND entry fails. The command names every pin pair that is written more than once without COND. The two senses of a non-unate arc are written so, with neither COND nor edge, and the default sets of such a pair are not compared, because neither entry is theirs; `signoff/pending` holds this as `plan:sdf:non_unate`.

One instance of inv_1 (the first by name, or `--instance`) is then checked by hand. Its IOPATH is read from the SDF by the project's own reader, and report_dcalc of the write session gives the input slew and the load at which sta looked the arc up, on the min and the max side. Where a SPEF is read, that load is the effective capacitance. The cell_rise and cell_fall tables of the written Liberty are read with liberty-parser and interpolated with the project's bilinear lookup. Every min and max value of the IOPATH must agree with the table within 0.5% or 0.1 ps, whichever is larger. The rise and fall tables must also differ by more than ten times that allowance at the point, because otherwise a swapped rise and fall would pass, and such a point is refused.

The units of the check are set as in the table below.

| Quantity | Unit |
|---|---|
| `--slew`, `--load` | ns and pF, set as the session's command units, because sta otherwise takes the units of the first Liberty read |
| SDF values | the file's TIMESCALE, which sta takes from the Liberty's time unit; 1 ns where the file has none |
| slew and load of report_dcalc | the Liberty's time and capacitance units, whatever the command units |

A library fails when any of the conditions below holds. The command prints one line per library and exits with 1 if any library fails.

| Condition | Example |
|---|---|
| sta exits non-zero, or a line of either log holds Warning or Error | `Warning 195: ... instance u4 not found.` |
| a log has no end mark `wearout sdf: end` | a session stopped by a Tcl error |
| the SDF is missing, empty or cut off | an SDF cut off inside a CELL |
| an arc of the design is not annotated on read-back | a CELL left out |
| an arc set of a conditioned pin pair reads back another entry's delay, or has no entry of its own | every a21oi_1 B1 to Y state read back with the default group's delay |
| the IOPATH misses the table, or the point cannot show a swap | rise and fall swapped |
| `sta`, the Liberty, the design or the SPEF is missing | |

The sdf bench of `signoff/wearout_ci.toml` (`wearout bench sdf`, rows `sdf_fast_state` and `sdf_states`) holds each state to its own table. At each corner it writes the SDF of `designs/sdf_a21oi.v`, one a21oi_1 whose pins are ports, with the write session above at 0.2 ns and 0.01 pF, reads it back, and compares each of the four arc sets of B1 to Y, min and max, both edges, with the table of its own timing group at the slew and load of sta's report_dcalc, within 0.5% or 0.1 ps. The row `sdf_fast_state` takes the state A1 = A2 = 0, the row `sdf_states` the worst set. The fault `sdf_default_last` leaves the file in sta's order.

At commit b940071, `signoff sim signoff/wearout_ci.toml sdf` on the CI library of `make job` gave the figures below for the state A1 = A2 = 0, min and max alike; the worst of the four sets, `sdf_states`, was 0.00051 fresh and 0.00087 aged. Under the fault, in `signoff run signoff/wearout_ci.toml --only faults` at commit 07e90bf, the row read 58.544 fresh and 60.395 aged: the state took the default group's rise, 294.00 ps and 313.67 ps. One ngspice transient on each netlist that the Liberty was characterised on, with B1 falling by the library's ramp for 0.2 ns (a full swing of 333 ps), A1 = A2 = 0 and 10 fF on Y, gave a Y rise of 227.416 ps fresh and 240.905 ps aged between the 50% crossings.

| Corner | Rise read back (ps) | Rise table (ps) | Fall read back (ps) | Fall table (ps) | Ratio `sdf_fast_state` |
|---|---|---|---|---|---|
| tt_025C_1v80 | 227.426 | 227.426 | 108.562 | 108.562 | 0.00051 |
| tt_025C_1v80_10y | 240.916 | 240.916 | 111.720 | 111.720 | 0.00038 |

At the same commit, `wearout sdf build/liberty/wearout_hd__tt_025C_1v80.lib build/liberty/wearout_hd__tt_025C_1v80_10y.lib --design tests/cases/verilog/sdf_small.v --top sdf_small --spef tests/cases/spef/sdf_small.spef --slew 0.1 --load 0.005` gave for u_inv a rise of 205.824 ps and a fall of 113.520 ps fresh, and 222.302 ps and 119.546 ps aged, each within 0.0004 ps of the table, with 27 of 27 arcs annotated and the 4 arc sets of u_a21oi B1 to Y read back with their own entries at both corners. `make sdf` on `designs/paths_ci.v` read back 16 arc sets of 4 conditioned pin pairs with their own entries at each corner. At commit b0c8624, on the ten cells written without LVF by `wearout library` (all ten cells, `--out build/probe10`), `wearout sdf` on `designs/paths.v` with its SPEF at 0.1 ns and 0.005 pF read back 112 arc sets of 33 conditioned pin pairs with their own entries at each corner, and named 18 pin pairs written twice without COND, those of fa_1, mux2i_1 and xnor2_1, whose default sets it did not compare.

### 1.10 LVF

The aged corner carries ocv_sigma tables for the cells named by `wearout library ... --lvf CELL` whose LVF grids are committed (`models/grids/CELL.lvf.toml`). `make library` names all ten cells. A cell without committed LVF grids is written without ocv_sigma tables, and the library command does so only where `signoff/pending` holds `lvf:CELL` for it, and refuses a cell that has its grids and still stands there. `make job` builds the LVF of inv_1, which CI signs off. The fresh corner carries no LVF, because no trap is charged at time zero, and the lvf bench holds it to none.

Each Monte Carlo sample draws every aged device's threshold shift from the defect-centric law of the Hot-carrier ageing of nano-devices, equations 3 and 4: a Poisson trap count of mean Nt = mean / eta, and one exponential shift of mean eta per trap. The mean is the device's requested dVth from the aged netlist, and the mobility loss stays at its requested mean. eta is the card's defect reference scaled by oxide thickness over gate area (section 1.3), so the closed-form sigma of a device is sqrt(2 eta mean). The seed of a sample derives from the base seed, the cell name and the sample index through numpy's SeedSequence, so that any one sample can be drawn again alone. The devices of the aged inv_1 are given below.

| Device | Type, W/L (um) | Mean dVth (mV) | eta (mV) | Closed-form sigma (mV) | Drawn reach (mV) |
|---|---|---|---|---|---|
| X0 | nfet, 0.65/0.15 | 8.47 | 0.293 | 2.23 | 0 to 21.84 |
| X1 | pfet, 1/0.15 | 27.55 | 0.194 | 3.27 | 7.92 to 47.17 |

The second method is first-order sensitivity. Each device in turn is moved by the step both ways, the others held at their means, and the central differences give dD/dVth_i at every point. A device whose mean lies below the step is moved by its own mean both ways, so that the lower run stays inside the checked range (a21oi_1's X5 has a mean of 2.62 mV). The sensitivity sigma is sqrt(sum (dD/dVth_i)^2 sigma_i^2), with the closed-form sigma_i.

`decks/lvf.sp` holds one slew row of one arc of one cell, with the aged netlist whose knobs are global parameters (`wo_dvth_x0`, `wo_dmu_x0` and so on). One ngspice session runs several cases one after the other, so that the models load once per session. A case is a sample, the nominal (every device at its mean) or one device moved by the step. Each case sets its knobs with `alterparam` through the job's calibration record and a `reset`, and then runs both edges of every point of the row, each edge a transient of its own from the operating point, as the arc decks do. A deck holds one row so that a row added to a grid reruns only itself, the others coming from the cache. A drawn shift outside the checked range is refused. A measure that fails in any case fails the session, and the message names the case (`s017`), the point and the edge. Nothing of a failed session is cached. Before the decks are written, the nominal case's knobs must equal the knobs of the aged netlist within 1e-4, so that the Monte Carlo and the NLDM tables beside it share one calibration.

ngspice prints a measure with seven significant digits, which is 1 fs on a 3.4 ns delay, and that rounding was ten times the noise floor that the row below allows. Every crossing of an LVF deck (the input at its threshold, the output at its delay threshold and at both slew thresholds) is therefore found coarsely, printed as a reference, and timed again from that reference, so that only a small offset is printed. Delay and slew are differences of these crossings.

The LVF grid of a group is a subset of its committed NLDM grid, set by the LVF grid study (`wearout lvf-grids CELL`) and committed beside the NLDM grids as `models/grids/CELL.lvf.toml`. The study starts from six points per axis (both ends, the last interval and points spread evenly by index between them), runs the LVF of the cell, and splits every interval whose midpoint misses the between-points row below. A split takes the NLDM point nearest the interval's middle, and where the NLDM grid has no point inside the interval it adds the middle to both grids, so that the LVF grid stays a subset. Where only a class's median ratio misses, the midpoint whose ratio lies furthest from 1 is split. The study stops when every class holds, after four rounds at most, and keeps each round's figures in the grid file. `wearout library` and CI only read the committed grids and never grow them. inv_1's grid held in the first round at 0.01, 0.0531329, 0.2023925, 0.650743, 1.0753715 and 1.5 ns by 0.0005, 0.00133517, 0.006542975, 0.0254232, 0.0678883 and 0.181284 pF, with rise_transition worst at 0.832 of its bound (`wearout lvf-grids inv_1`, 15 610 transients). The same study started from four points per axis (`wearout lvf-grids inv_1 --points 4 --out build/study/lvf_from4`, commit 4a33fa7) shows the grid grow where it misses, as the table below gives. Each round's worst class was rise_transition, and every class's median ratio stayed within 0.2% of 1. The last slew interval of the NLDM grid, 1.075 to 1.5 ns, holds no NLDM point, so the study split it at its middle and then at the middles of its halves, and wrote those three slews into a copy of the NLDM grid as well (finding I1). That grid is not committed, because it would change inv_1's NLDM tables, and the committed 6 by 6 grid of the plan's starting point holds without it.

| Round | LVF grid | Worst class over its bound | Transients | ngspice CPU (s) |
|---|---|---|---|---|
| 1 | 4 by 4 | 2.347 | 6 890 | 665 |
| 2 | 5 by 5 | 1.444 | 10 810 | 902 |
| 3 | 7 by 6 (slews 0.01, 0.2023925, 1.0753715, 1.18152862, 1.28768575, 1.39384288, 1.5 ns) | 0.769 | 18 230 | 1 445 |

A second look came from a dense run of the same draws, `wearout library inv_1 --corners tt_025C_1v80_10y --lvf inv_1 --lvf-points 11 --workers 6` on the code of commit 5e8bc63: at its 91 points that the 6 by 6 grid does not hold, the committed table looked up bilinearly lay at worst at 0.829 of the bound from the dense Monte Carlo sigma (rise_transition at 1.5 ns and 46.7 fF, where the row found its worst at the same place), and every class's median ratio lay within 7% of 1. That run cut its 205 cases into 76 sessions of one slew row each and kept six workers busy at a CPU use of 0.97 (4 272 s of ngspice CPU in 733 s), where the same run at commit 324d51b, in 9 sessions of a whole arc each, had given 0.67. The settings of a run are options of `wearout library`, listed below.

| Option | Default | Meaning |
|---|---|---|
| `--lvf CELL ...` | none | cells that get LVF at the aged corner |
| `--samples` | 200 | Monte Carlo samples per arc, 50 to 200 |
| `--lvf-seed` | 1 | base seed of the draws |
| `--step` | 3 | sensitivity step of one device, in mV |
| `--lvf-grids` | `models/grids` | folder of the committed LVF grids |
| `--lvf-points` | none | LVF points per axis taken from the NLDM grid, at least 4, in place of the committed grids |
| `--batch` | 50 | cases per ngspice session |
| `--card` | `models/ageing/sky130_default.toml` | card that gives eta |

The ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition tables hold the Monte Carlo sample standard deviation, with `sigma_type : "early_and_late"`, on the LVF grid, in the default and in every conditioned timing group. A default group of several side states takes, entry by entry, the largest sigma of its states, each table kind on its own, as its delay and slew entries take the largest of theirs. The sigma of the state that gives the NLDM entry would jump where the slowest state changes inside an interval, and no grid could interpolate it. A conditioned group takes its own state's sigma. The run record of each cell (`build/liberty/lvf/CORNER/CELL.json`) keeps the settings, devices, draws, every case's tables and the cost, and the lvf bench and `wearout lvf-report` read it.

OpenSTA 3.1 reads the aged Liberty with its ocv_sigma tables without a warning, and it times with the delay sigmas when `sta::set_pocv_mode normal` is given before the first timing update. The reported arrival is then the scalar arrival plus (max path) or minus (min path) the quantile times the root sum of squares of the stage sigmas. The quantile is 3 unless `sta::set_pocv_quantile` sets another. On the committed sample of commit 7585bd8 (6 by 6 LVF), `sta -no_init -no_splash -exit tests/cases/sta/pocv_chain.tcl` timed four aged inv_1 in a row (`tests/cases/verilog/chain4_inv.v`, 0.1 ns input transition, 10 fF load) with `report_checks -unconstrained -fields {input_pin cap slew variation} -digits 7`, once in the default scalar mode and once with `WEAROUT_POCV_MODE=normal`. The arrivals at y are given below.

| Path from a | Scalar (ns) | Normal (ns) | Stage sigmas, u_1 to u_4 (ps) | 3 x root sum of squares (ps) |
|---|---|---|---|---|
| rise, max | 0.2391750 | 0.2414692 | 0.2119, 0.2720, 0.1033, 0.6747 | 2.2941 |
| fall, max | 0.2249306 | 0.2264761 | 0.3989, 0.1132, 0.2643, 0.1538 | 1.5456 |
| rise, min | 0.2391750 | 0.2368808 | 0.2119, 0.2720, 0.1033, 0.6747 | 2.2941 |
| fall, min | 0.2249306 | 0.2233850 | 0.3989, 0.1132, 0.2643, 0.1538 | 1.5456 |

Every normal arrival lies within 0.14 fs of the scalar one moved by three root sums of squares, which is the rounding of the printed digits, and with `WEAROUT_POCV_QUANTILE=1` the rise max arrival moves by 0.7647 ps. A stage sigma is the ocv_sigma_cell table of the stage's output edge at its mean input slew and load. For u_4 on the rise path, ocv_sigma_cell_rise interpolated bilinearly at 0.0204894 ns and 0.0100000 pF gives 0.67472 ps, and sta prints 0.6747 ps. The same measurement on the earlier 4 by 4 sample, at commit cf58409, gave 0.2412230 ns against 0.2388766 ns for the rise max path. On this chain the transition sigma does not reach the arrival. It is added only to the slew printed on a driver's row (u_4/Y at 0.1319341 ns against 0.1294823 ns, three times the 0.8173 ps of its table), the next stage is timed at the mean slew, and with both transition tables scaled by 100 every arrival and stage sigma stays the same (`build/venv/bin/python -m pytest -q tests/test_pocv.py`, which also checks each stage sigma against the table). Note that in normal mode the Delay column holds the step of the reported arrival, not a stage's mean plus three of its own sigmas. Setting the mode from scalar to normal after a timing update stops sta with a segmentation fault (exit status 139, `WEAROUT_POCV_SWITCH=normal`), and `sta::set_pocv_mode` takes an unknown name as scalar without a message, so the script checks the mode that sta reports. No bench or signoff row uses POCV timing.

signoff reads the tables and does not simulate them, so every LVF figure is proved by the rows below, which the lvf bench (`wearout bench lvf`) prints and `signoff/wearout_ci.toml` holds. An arc class is one table kind of one cell.

| Row | Compares | Bound |
|---|---|---|
| `lvf_samples` | samples behind the written sigma | at least 200 |
| `lvf_linearity` | Monte Carlo sigma against the first-order estimate on the same draws | 15% or 3 fs per entry |
| `lvf_agreement` | Monte Carlo sigma against the closed-form sensitivity sigma | 15% or 0.5 ps at the worst entry |
| `lvf_agreement_median` | median Monte Carlo over sensitivity sigma of each arc class | within 15%, no allowance |
| `lvf_written` | ocv_sigma entry read back from the written Liberty against the run's own sigma | 0.1% |
| `lvf_mc_mean` | Monte Carlo mean against the aged NLDM entry of the same state | 2% or 1 ps |
| `lvf_noise_floor` | every entry rerun with each device moved by 0.1 uV, less its first-order part | a tenth of the smallest written sigma |
| `lvf_hand` | sigma at one entry from eta worked out by hand (0.194 mV pfet, 0.293 mV nfet) and the bench's own slopes at 2 mV, against the sensitivity sigma | 10%, both delays |
| `lvf_between_points` | bilinear lookup of the written sigma at the middle of every LVF interval on each axis and at the centre of every cell, against the first-order sigma on the run's own draws from sensitivity runs there (a default group against the largest of its states) | 15% or 0.5 ps |
| `lvf_between_median` | median written over first-order sigma at the midpoints of each arc class | within 15%, no allowance |
| `lvf_midpoint_monte_carlo` | the run's samples simulated again at the worst midpoint of the worst class, against the first-order sigma there | 15% or 3 fs |
| `lvf_fresh` | ocv_sigma tables of inv_1 in the fresh Liberty | none |

The first-order estimate of a sample is the nominal delay plus sum dD/dVth_i (dVth_i - mean_i) on that sample's own draws, so both sigmas share its sampling error. At a midpoint the sensitivity runs step only the devices that carry 99% of the first-order variance at the grid points around it, and every other device takes the mean of those points' slopes, which is their straight-line interpolation at the middle. A 28-device cell such as fa_1 would otherwise need 57 cases at every midpoint. The between-points row is held against the first-order sigma on the run's own draws, not the closed-form sigma, so that both carry the same sampling error and the row sees the interpolation alone. A pure 15% bound, or 15% or 3 fs, cannot be met short of the full grid, because a transition sigma passes through a valley where the slew's sensitivity to one device changes sign, so the row keeps the specification's 15% or 0.5 ps and each class's median. The linearity, agreement and between-points rows are accuracy rows. The agreement rows decide only at 200 samples, because below that a sample sigma's standard error exceeds 5%, and a run of fewer samples says that its agreement was not judged. `wearout library` leaves an arc class that misses any of them out of the written file, and it refuses to write the library unless `signoff/pending` holds `lvf:CELL/KIND` for that class, with the row to add in its message. The rows then judge every class that is written. The planted fault `sigma_as_variance` writes every sigma squared, so a sigma of 0.5 ps (5e-4 ns) is written as 2.5e-7 and the read-back misses by about 1000 times its bound.

The figures below come from the CI run of a clean clone of commit 2594897 (`taskset -c 0,1 .ci/run`, section 4), whose lvf bench held every LVF row on the committed 6 by 6 grid; the run of commit 7585bd8 gave the same figures. The Monte Carlo and sensitivity sigma are given at each class's worst entry of the agreement row, and every error as its ratio to the row's allowance. `reports/lvf.md`, which `make library` made at commit 54b4145, gives the devices, the hand points, the midpoints, the seed check, the cost and a histogram of every error for every cell with LVF, inv_1 among them with the same figures.

| Class | Monte Carlo (fs) | Sensitivity (fs) | Agreement | Median ratio | Linearity | Between points | Median between |
|---|---|---|---|---|---|---|---|
| cell_rise | 3420.3 | 3507.6 | 0.166 | 0.976 | 0.009 | 0.739 | 1.000 |
| cell_fall | 3077.0 | 3056.0 | 0.042 | 1.007 | 0.010 | 0.384 | 1.000 |
| rise_transition | 13213.6 | 13551.0 | 0.166 | 0.976 | 0.125 | 0.832 | 1.001 |
| fall_transition | 2134.5 | 2115.4 | 0.038 | 1.007 | 0.234 | 0.704 | 1.018 |

In the same run the read-back matched the run's sigma to 4.3e-10, the Monte Carlo mean lay at 0.368 of its allowance from the aged NLDM entry, and the noise floor was 0.0031 fs against a tenth of the smallest written sigma (1.14 fs). At the hand point (0.0531329 ns, 1.34 fF) the rise sigma was 235.4 fs by hand, 235.3 fs by sensitivity and 229.6 fs by Monte Carlo, and the fall sigma 113.5, 113.5 and 114.2 fs. The worst midpoint of the worst class, rise_transition at 1.5 ns and 46.7 fF, reads 1976.7 fs from the written table against a first-order sigma of 1560.9 fs, inside the 0.5 ps allowance, and the 200 samples simulated again there gave 1562.2 fs, 0.006 of the same-draw allowance. The planted fault `sigma_as_variance` is caught by `lvf_written`, as every fault of the configuration was caught in that run. The LVF of that run, 15 610 transients in 41 sessions, took 1 494 s of ngspice CPU in 769 s on two workers (CPU use 0.97), with a measurement on four other cores of the machine at the same time.

`make library` runs the LVF of every cell with committed grids after the NLDM of both corners, runs the Monte Carlo of the CI sample's cells again at base seed 2 (`wearout lvf-seed`, into `build/lvf_seed`), and signs off `signoff/wearout.toml`. That configuration has one lvf bench per cell with LVF (`wearout bench lvf --lib build/library`), whose rows are those of the table above with the cell's name (`lvf_nand2_1_between_points`, for example), and one seed bench per cell of the CI sample with LVF. The hand row stands on the cells whose devices all have the two sizes whose eta was worked out by hand (inv_1, a21oi_1, nand2_1, nor2_1 and xnor2_1). The cost of a full run is why the cells come one at a time. Every LVF session goes through the result cache, and the parametrised netlist that the decks include lies beside the aged netlist (`build/CORNER/lvf/`), so the LVF grid study, `make lvf-CELL` (the LVF of one cell on its own, into `build/lvf/CELL`), `make library` and the second seed share every session that they hold in common. A run that is cut short and started again loses only its unfinished sessions. The cache keeps the ngspice CPU of the run that wrote each entry, so a build from the cache still reports what its LVF cost, in `reports/library.md` (section 5) and `reports/lvf.md` (section 8). On a farm the same targets take `WEAROUT_SCHEDULER` (section 1.5).

The table below gives the cells that carry LVF and what their LVF grid study found, from the studies named in each grid file and the library build of `make library` at commit 54b4145 (`reports/lvf.md`), where `signoff/wearout.toml` gave SIGNOFF PASS. The sessions' own CPU is each study's, which the build took from the cache. Each figure is the worst of the cell's four classes, written or not, as its error over the allowance. Every grid held the between-points row in the study's first round at 6 by 6. A class that misses a row is left out of the written file and stands on `signoff/pending` with its figures.

| Cell | LVF grids | Linearity | Agreement | Median ratio, furthest from 1 | Between points | Classes written | Sessions' own CPU (s) |
|---|---|---|---|---|---|---|---|
| inv_1 | 6 by 6 | 0.234 | 0.166 | 0.9756 | 0.832 | 4 of 4 | 1 461 |
| a21oi_1 | three of 6 by 6 | 0.312 | 0.738 | 1.1229 | 0.683 | 4 of 4 | 14 588 |
| nand2_1 | two of 6 by 6 | 0.326 | 0.414 | 0.9434 | 0.878 | 4 of 4 | 3 947 |
| nor2_1 | two of 6 by 6 | 0.429 | 0.518 | 0.9420 | 0.758 | 4 of 4 | 4 091 |
| clkinv_8 | 6 by 6 | 1.047 | 0.288 | 1.0546 | 0.836 | 3 of 4 | 8 100 |
| buf_1 | 6 by 6 | 2.158 | 0.302 | 1.0391 | 0.223 | 2 of 4 | 2 492 |

buf_1's rise_transition and fall_transition miss the linearity row at 1.5 ns and 1.26 fF, where the Monte Carlo sigma of rise_transition is 102.1 fs against a first-order 77.1 fs on the same draws. `tools/lvf_probe/linearity.py buf_1 1.5 0.0005 0.00126321` ran the same 200 samples there again with every drawn shift scaled about its mean by 1, 0.5 and 0.25, and its output is kept beside it (`linearity_buf_1.txt`). The first-order sigma scales with the shifts (77.1, 38.6 and 19.3 fs), while the Monte Carlo sigma falls only to 62.2 and 34.3 fs, so the miss does not shrink as a second-order part would, and a part of the spread at that slow input ramp does not follow the shifts at all. That points at the simulator's step control. The noise floor row moves every device by 0.1 uV only, which leaves the steps as they were, so it does not see this. Both classes stand on `signoff/pending` as `lvf:buf_1/rise_transition` and `lvf:buf_1/fall_transition`. clkinv_8's rise_transition misses the same row just past its bound (1.047, Monte Carlo 33.3 fs against 39.5 fs at 0.467 ns and 26.3 fF), and there the same probe (`linearity_clkinv_8.txt`) shows the ratio of the two sigmas going from 0.843 to 0.916 and 0.981 as the shifts shrink, the mark of a part beyond first order. It stands on `signoff/pending` as `lvf:clkinv_8/rise_transition`.

The seed check compares two Monte Carlo runs of one cell at two base seeds, 200 samples each. The drawn shifts must differ, every device's sample correlation between the runs must lie below 0.28, and no sample's row of shifts in one run may appear anywhere in the other, compared by the SHA-256 of its float bytes. The limit of 0.28 is about four standard errors (1 / sqrt(n - 1), 0.071 at 200 samples) of the correlation of two independent columns, and at another sample count it scales with 1 / sqrt(n - 1). Every row is looked up, not only sample k against sample k, because a generator seeded with the base seed plus the sample index repeats the other run's stream one sample later and leaves the paired correlation near zero. Each arc class then gets one pooled figure, the worst entry over its arcs of |sigma_a - sigma_b| / (4 sqrt(se_a^2 + se_b^2) + 3 fs), which must be 1 or below. The standard error of a sigma comes from its entry's own samples, sqrt((m4 - s^4) / n) / (2 s), so that the skew of the draws is counted, and an entry without spread takes an error of zero, so that a collapsed sigma is held to the other run's error alone. No 0.5 ps allowance is added, because at a 50 ps entry with a sigma of 0.2 ps it would pass a sigma of zero or of twice the first. Arcs are matched by output, related pin, side levels and sense, and two records of different cells, corners, devices, grids, table kinds, sample counts or time units are refused, as are two records of one base seed. The check is `wearout/seed_check.py`.

The draw part needs no simulation, so it runs in CI with the pytest suite (`tests/test_seed_check.py`), on the devices of the aged inv_1 given above. The table below gives the figures that the suite holds at commit df65292 (`build/venv/bin/python -m pytest -q tests/test_seed_check.py`, 79 passed). The first run is base seed 1 in every case.

| Second run | Largest correlation (device) | Shared rows | Result |
|---|---|---|---|
| base seed 2 | 0.090 (X0) | 0 | pass |
| base seed 1 again | 1.000 (X1) | 200 | fail |
| base seed 1 one sample ahead, last row from base seed 3 | 0.059 (X0) | 199 | fail |
| base seed 1 one sample behind, first row from base seed 3 | 0.058 (X0) | 199 | fail |

The sigma figure is tested on self-made samples and records only (a figure just inside and just past 1, sigmas of zero and of twice the first, the worst entry and arc picked in both orders, and every refusal), and `tests/test_lvf_seed_bench.py` runs the same faults through the seed bench on records of two runs. In `make library` the seed bench of each cell reads its record of base seed 1 from `build/library` and of base seed 2 from `build/lvf_seed`. The second run's sensitivity and midpoint sessions are those of the first in text, so they come from the cache, and only its samples are simulated. The figures of the run of commit 54b4145 are given below, each pooled figure at the worst class of the cell.

| Cell | Largest correlation (device) | Shared samples | Worst class, figure |
|---|---|---|---|
| inv_1 | 0.090 (X0) | 0 | fall_transition, 0.277 |
| a21oi_1 | 0.180 (X0) | 0 | fall_transition, 0.417 |
| nand2_1 | 0.147 (X3) | 0 | fall_transition, 0.500 |
| buf_1 | 0.054 (X1) | 0 | cell_fall, 0.411 |

nand3b_4, the fifth cell of the CI sample, carries no LVF yet, so its seed check waits with its grids on `signoff/pending`. The second run of a21oi_1 took 12 086 s of ngspice CPU for its samples, and 85 of its 205 sessions came from the cache.

### 1.11 Corners of other profiles

An aged corner is named by its base corner and the lifetime of the profile that aged it, and a profile whose `name` is not `default` adds that name. The written library takes the corner's name, so the runs below never share a file.

| Profile | Aged corner | Written library |
|---|---|---|
| `models/activity/default.toml` | `tt_025C_1v80_10y` | `wearout_hd__tt_025C_1v80_10y` |
| a copy of it with `lifetime_years = 5` | `tt_025C_1v80_5y` | `wearout_hd__tt_025C_1v80_5y` |
| a profile named `mine`, ten years | `tt_025C_1v80_10y_mine` | `wearout_hd__tt_025C_1v80_10y_mine` |

A lifetime alone does not tell profiles apart, because the default profile at 1.98 V still lasts ten years. `wearout job` therefore writes a record of the corner (`build/CORNER/corner.json`) with the profile's path, name, SHA-256 and seed, the card's path, name and SHA-256, the lifetime and the stress supply, and refuses a corner folder whose recorded profile or card differs from its own, before it simulates anything. `wearout library --profile P` writes the fresh corner and the aged corner of P, and refuses an aged folder that P did not age. The job's reports of a corner other than the default go to `build/reports/CORNER/`.

Every written Liberty begins with comment lines that say what it was made under: the generator and run, and for an aged corner the profile (path, SHA-256, classifier seed), the card (name, path, SHA-256), the lifetime, the stress supply and the LVF base seed, followed by the commit. `wearout library-report` prints these lines and puts them in its report. The aged arc bench takes its hand shifts under the profile and card of the corner's record, each held to its recorded SHA-256.

The checked range of the injector reaches the largest drawn shift of the job being run (section 1.3), so a profile at a raised supply ages as far as its stress asks. A copy of the default profile named `raised` with `supply_v = 1.98` (`tests/cases/profiles/raised_supply.toml`) gave the figures below for a21oi_1 (`wearout job a21oi_1 --profile tests/cases/profiles/raised_supply.toml` at commit 7585bd8; the library and signoff runs below were made at commit 3577fee, before the calibration of section 1.3 gained its quadratic part). The job holds every aged device to the DC check's bounds (1 mV or 3% for dVth, 5% of the requested mobility loss) and stops with the device's name when one misses.

| Figure | Value |
|---|---|
| largest dVth request (X4, pfet) | 52.83 mV, beyond the card's 37 mV at 1.8 V |
| largest mobility loss request (X2, nfet) | 20.88% |
| checked range, pfet and nfet | 80.01 mV and 60.31 mV |
| worst DC check, dVth (X4) and mobility loss (X3) | 0.015 and 0.033 of the bound |

`wearout library a21oi_1 --profile tests/cases/profiles/raised_supply.toml` then wrote `wearout_hd__tt_025C_1v80_10y_raised` (2 124 transients, 507 s of ngspice CPU on three workers), and a signoff configuration of both corners with a21oi_1 alone, the aged one with `unlike_kit`, gave SIGNOFF PASS (liberty 14 of 14, logic 2 of 2, arcs 102 of 102). `tests/test_job.py` runs the same job on every CI run.

### 1.12 Activity profile

An activity profile is a TOML file that `wearout job`, `wearout seeds` and `wearout classify` take with `--profile` (default `models/activity/default.toml`). Its `kind` selects one of two forms. An activity profile gives each input a signal probability and a toggle rate, from which the classifier builds the window of section 1.1 and scales it to the lifetime. A sequence profile gives phases, each of which holds every input at a level for a stated time, as the S0V1 sequence of the inverter bench does (`models/activity/s0v1.toml`). The job ages cells with an activity profile only, because the aged corner takes its lifetime and name from the profile (section 1.11).

The loader refuses a missing key, a value outside its limit, an unknown key and a key of the other form, and names the key and the file. The keys are listed below. A key marked optional may be left out, and every other key of its form is required.

| Key | Form | Unit | Limit | Meaning |
|---|---|---|---|---|
| `name` | both | | a string that is not empty | name of the profile in the aged netlists and reports |
| `kind` | both | | `activity` or `sequence` | form of the profile |
| `edge_s` | both | s | 1e-13 to 1e-6 | full-swing ramp of every input edge |
| `step_s` | both | s | 1e-14 to 1e-9, and at most `edge_s` / 4 | sample step of the stress transient |
| `settle_s` | both | s | at least 0, and at least `edge_s` where a held input gives more than one window | simulated but not booked, before each window (activity) or before the first phase (sequence) |
| `default_load_f` | both | F | 0 to 1e-9 | load on every output that `[load]` does not name |
| `supply_v` | both, optional | V | 0.1 to 5 | stress supply of the rails and input levels, or the corner supply where it is not given |
| `[load]` | both, optional | F | 0 to 1e-9 for each entry | load on a named output (`Y = 20e-15`), which must be an output of the cell |
| `lifetime_years` | activity | years of 365.25 days | at least 0 | lifetime to which the window is scaled |
| `seed` | activity | | an integer | orders the dwells, picks the start levels and sets where the window cuts the cycle |
| `window_events` | activity | toggles | at least 1, with any fraction dropped | length of the window, in toggles of the fastest input |
| `min_dwell_edges` | activity | edges | at least 1 | shortest dwell of an input, in units of `edge_s` |
| `[default]` | activity | | holds `probability` and `toggle_rate_hz` | activity of every input that no `[pin.NAME]` names |
| `[pin.NAME]` | activity, optional | | holds `probability` and `toggle_rate_hz`, and NAME must be an input of the cell | activity of input NAME |
| `probability` | in `[default]` and `[pin.NAME]` | | 0 to 1 | share of the lifetime for which the input is high |
| `toggle_rate_hz` | in `[default]` and `[pin.NAME]` | Hz | above 0 where the probability lies between 0 and 1, exactly 0 where it is 0 or 1 | toggles per second, rising and falling edges counted each |
| `phase_sim_s` | sequence | s | at least 1e-10 | simulated time of each phase |
| `[[phase]]` | sequence | | at least one | one phase, in the order given |
| `name` | in `[[phase]]`, optional | | | name of the phase in the reports, or its index where not given |
| `duration_s` | in `[[phase]]` | s | at least 0 | booked time of the phase over the lifetime |
| `levels` | in `[[phase]]` | | an inline table with 0, 1 or the name of an output for every input of the cell | level of each input during the phase, where an output name makes the input follow that output (`A = "Y"` self-biases an inverter) |

Beyond these limits, the stimulus generator refuses an activity profile in which no input toggles, and one whose probability and toggle rate cannot both be met with dwells of at least `min_dwell_edges` edges, naming the input (section 1.1). An input that toggles fewer than twice per window is held at each of its levels in turn.

## 2. Set-up

The two commands below set up a fresh machine. The first runs the main job, which extracts inv_1, fa_1, a21oi_1, mux2i_1, nand3b_4, nand2_1 and buf_1, classifies them under the default profile, calibrates the shift knobs, writes their fresh and aged netlists to `build/tt_025C_1v80/` and `build/tt_025C_1v80_10y/`, runs the inverter bench on inv_1, writes a short report per cell and the bench report to `build/reports/`, and characterises inv_1, a21oi_1, nand3b_4, nand2_1 and buf_1 into the two Liberty files of `build/liberty/`, with the LVF of inv_1 at the aged corner (section 1.10). The second passes the tests.

    make job
    make test

The main job of the library is `make library`. It extracts the ten cells, classifies and ages them, characterises them at both corners on their committed grids into `build/library/`, maps `designs/mapping.v` with both files, runs `signoff run signoff/wearout.toml` whole, and writes `build/reports/library.md`, whose committed copy is `reports/library.md`. CI runs the five-cell sample instead (section 4). At commit 0d37968, with the result cache emptied, `taskset -c 2-7 make library` ran 13 584 transients of the ten cells in 86 decks, with 4 785 s of ngspice CPU in 828 s on six workers (CPU use 0.96), and signoff gave SIGNOFF PASS, with a kit median of 6.61% at the fresh corner. The whole command took 17 minutes. The plan's first, naive run took 34 minutes on eight processes for the 3 724 transients of the fresh corner alone.

Both create a Python 3.11 virtual environment in `build/venv` with the packages of `pyproject.toml`. Every package named in the request (numpy, scipy, pandas, lmfit, liberty-parser, joblib, pytest) is served from PyPI, so no substitute is used. The farm backend of section 1.5 adds dask and distributed, pinned at 2026.11.0, the newest served for Python 3.11 when they were added. The tools below must be on the machine.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, in batch mode |
| sky130A kit at `$PDK_ROOT` | combined device models, cell layouts and the shipped Liberty |
| `signoff` | extraction and the project's sign-off |
| Yosys 0.69 | mapping of a small design onto each written Liberty |
| OpenSTA 3.1 (`sta`) | timed paths of `designs/paths_ci.v`, and its SDF written and read back, on each written Liberty |

### 2.1 A new cell

Any cell of the kit's sky130_fd_sc_hd library can be aged and characterised, although this release signs off only the ten cells of `make library`. `wearout job`, `wearout seeds`, `wearout grids` and `wearout library` first look each cell up among the `.subckt` lines of the kit's `sky130_fd_sc_hd.spice`, and refuse a name that the kit does not have before anything runs (`the kit sky130A has no cell sky130_fd_sc_hd__nokit_1`). A kit cell that has not been extracted yet is refused by the job with the command that extracts it. The steps below take nor3_1 from its layout to a signed-off Liberty at both corners under the default profile. They run from the project's root, and `wearout` stands for `build/venv/bin/python -m wearout`.

| Step | Command | Output |
|---|---|---|
| Configuration | `signoff/wearout_nor3_1.toml`, written by hand | the cell, its netlists, Liberty files and device models, under the locked limits |
| Extraction | `signoff extract signoff/wearout_nor3_1.toml` | `build/extracted/sky130_fd_sc_hd__nor3_1.spice` |
| Netlists | `wearout job nor3_1` | fresh and aged netlists in `build/tt_025C_1v80/` and `build/tt_025C_1v80_10y/`, and `build/reports/ageing_nor3_1.md` |
| Grid study | `wearout grids nor3_1 --out build/nor3_1/grids` | `sky130_fd_sc_hd__nor3_1.toml` and the study report `grid_study.md` in that folder |
| Library | `wearout library nor3_1 --grids build/nor3_1/grids --out build/nor3_1` | `wearout_hd__tt_025C_1v80.lib` and `wearout_hd__tt_025C_1v80_10y.lib` in `build/nor3_1/` |
| Sign-off | `signoff run signoff/wearout_nor3_1.toml` | the verdict, and `build/signoff/wearout_nor3_1/report.json` |

The configuration includes `signoff/wearout.limits.toml`, the locked file that sets the kind, the kit, both corners and the bars. It names the cell in `[library]` with `netlist = "build/{corner}/{cell}.sp"`, so that signoff simulates the netlists that were characterised, gives each corner its Liberty file, and includes the `wo_` device models of the aged netlist (`build/models/ageing_devices.spice`). signoff judges every cell of a configuration at every corner, so the configuration must name exactly the cells of its Liberty files. One cell can also be extracted from any configuration, as in `signoff extract signoff/wearout_ci.toml sky130_fd_sc_hd__nor3_1`, which is the command that the job prints for a cell that is not extracted yet.

The job writes the calibration record of the aged corner (`build/tt_025C_1v80_10y/calibration.json`) afresh for the cells that it is given, at their own checked range. A cell added to an existing build must therefore be aged in one job together with the other cells of that build (`wearout job inv_1 a21oi_1 ... nor3_1`), because the LVF decks and the injector bench of those cells read the record.

`wearout grids` writes the study report into its `--out` folder. Only for the default folder `models/grids`, which holds the library's committed grids, does the report go to `build/reports/grid_study.md` instead. `wearout library --grids DIR` reads each cell's grid file from DIR (default `models/grids`). `--shipped-grids` characterises on the kit's 7 by 7 grids, which no grid study has held to the bound between grid points. The command then says so on stderr and in the first line of each Liberty file.

The figures below come from the steps above at commit bbf16d2, with the result cache emptied, each command under `taskset -c 5-7` with `--workers 3` (`-j 3` for signoff). Times are wall times of the whole command.

| Step | Time (s) | Result |
|---|---|---|
| Extraction | 1.7 | one netlist |
| Netlists | 47 | largest dVth 26.31 mV, largest mobility loss 2.76%, checked range 45.48 mV (pfet) and 31.00 mV (nfet) |
| Grid study | 324 | two rounds, 677 s of ngspice CPU |
| Library | 96 | 1 084 transients, 234 s of ngspice CPU |
| Sign-off | 6 | SIGNOFF PASS, kit median 9.31% against the bar of 10% |

On the shipped grid the bilinear lookup came further from the direct run than the study's target of 0.8 of the bound (5% or 2 ps) at 18, 18 and 33 of 960 midpoints of A, B and C to Y, and the worst midpoint lay at 1.98 times the bound (C to Y, cell_fall of the aged corner at 1.075 ns and 0.5 fF). After the second round the grids hold 8 by 10, 8 by 10 and 9 by 12 points, and no midpoint lies beyond 0.75 of the bound.

nor3_1 meets the kit median bar with a margin of only 0.69 points. The median error of each fall delay and fall slew table against the kit's tt_025C_1v80 tables lies between 1.2% and 2.5%, but each rise delay and rise slew table lies 15.3% to 18.3% above the kit (signoff's `reference.tt_025C_1v80.csv` of the run above). The rise of nor3_1 passes through a stack of three pfets, and the library's ten cells gave a pooled median of 6.61% in the run of section 2. The cause of the difference on nor3_1 has not been studied.

## 3. Sign-off

`signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. CI runs two configurations whole, each with the locked limits of `signoff/wearout_ci.limits.toml`, and `make library` runs the third, the main job's, with the locked limits of `signoff/wearout.limits.toml`.

| Configuration | Cells | What it judges |
|---|---|---|
| `signoff/wearout_ci.toml` | inv_1, a21oi_1, nand3b_4, nand2_1, buf_1 | both written Liberty corners (reading by OpenSTA and Yosys, logic, arcs on and between grid points against the netlists characterised, pin capacitance, the kit comparison of the fresh corner), the classifier cases of inv_1, a21oi_1 and nand3b_4, the injector DC check on inv_1 and buf_1, the inverter bench on inv_1, the aged arc check, the LVF rows of inv_1 (section 1.10), the timed paths of `designs/paths_ci.v`, the SDF read-back of a21oi_1's states (section 1.9), and the planted faults |
| `signoff/wearout_classifier.toml` | fa_1, mux2i_1 | the classifier cases and the injector DC check of the two cells that are not characterised yet; signoff judges every cell of a configuration at every corner, so without Liberty they take a configuration with `no_liberty` |
| `signoff/wearout.toml` | the ten cells of the library | both written Liberty corners of `build/library` as above, the timed paths of `designs/paths.v`, the LVF rows of every cell that carries LVF and the seed check of the CI sample's cells (section 1.10); `make library` runs it, and CI does not |

The aged corner is not compared with the kit's tables, and its configuration says why (`unlike_kit`). The project writes no check of its own for anything that signoff judges. Every figure, step, cell, arc, corner and fault of the plan that is not met or not built yet stands on `signoff/pending`, with its reason. The findings of the design review and the tests that cover them are kept in `doc/design_review.rst`.

The aged arc check (`wearout bench aged_arc`) ages inv_1 by hand, apart from the classifier. Under the default profile each device spends half of the corner's lifetime in BTI and half in OFF-state stress, both at the supply, and the parts of the two mechanisms add. The shifts are put on a copy of the fresh netlist through the calibrated knobs, and the rise and fall delay at the slowest slew and lightest load of the shipped grid are simulated and compared with the entries of the corner's written Liberty (`build/liberty/wearout_hd__<corner>.lib`). Its figure is the larger error of the two edges over 5% of the simulated delay or 2 ps. At the fresh corner the shifts are zero, so the fresh Liberty is compared with the fresh netlist. A missing Liberty, cell or entry, or a failed simulation, ends the bench with an error and no figure.

The planted faults below are patches under `tests/faults/` that signoff applies to a copy of the project.

| Fault | Caught by |
|---|---|
| OFF-state time booked as HCI | spec row `case_a_nfet_off` |
| n and m exchanged in the time mapping | spec rows `partial_1v62_nfet_off_vth` and `direct_vinv`, and `tests/test_card.py::test_hand_value_and_direct_check` |
| PBTI and NBTI applied to the wrong device type | spec row `aged_arc` |
| sigma written as variance | spec row `lvf_written` |
| SDF left in the order sta writes it, the entry without COND after the COND entries | spec row `sdf_fast_state` |

## 4. Continuous integration

`.ci/run` installs the Debian packages it uses, runs `make test`, `make job` (which runs `signoff extract` first and ends with the library of the CI sample and the LVF of inv_1), `make mapping`, `make sdf`, `signoff run` on both configurations and `wearout lvf-report`, fails when any of them fails, and prints `signoff/pending`. It needs no HOME settings. The times below were measured on a clean clone of commit 2594897 with `taskset -c 0,1 .ci/run` and an empty HOME, on 2026-12-20, while a measurement ran on four other cores of the machine, and are printed by `.ci/run` at each run, the two library rows by `wearout library`. Against the run of commit a481d89 (1 716 s in all), the LVF grew from 6 560 transients on a 4 by 4 grid to 15 610 on the 6 by 6 grid with its midpoints, and the tests from 1 057 to 1 358 (`tests/test_job.py` alone runs the 1.98 V job for about 55 s). The planted faults fell from 363 s to 284 s, because a fault built in a copy of the project now shares the cache wherever its decks and files are those of the project (section 1.5). The verdict of `signoff/wearout_ci.toml` in that run is SIGNOFF OPEN, because the single power law of the inverter bench stands on `signoff/pending`; `signoff/wearout_classifier.toml` gives SIGNOFF PASS.

| Part | Time (s) |
|---|---|
| virtual environment and packages | 63 |
| tests (1358) | 322 |
| extraction, main job and library of the CI sample | 1531 |
| of which the NLDM of both corners (4 632 transients, 1 064 s of ngspice CPU on two workers) | 546 |
| of which the LVF of inv_1 at the aged corner (15 610 transients in 41 ngspice sessions on its 6 by 6 grid and its 85 midpoints, 1 494 s of ngspice CPU on two workers, CPU use 0.97) | 769 |
| mapping of `designs/mapping.v` with both Liberty files | 4 |
| SPEF and SDF of `designs/paths_ci.v`, written and read back | 7 |
| signoff run of `signoff/wearout_ci.toml`, timed paths, LVF rows and six faults included (the faults 284) | 603 |
| signoff run of `signoff/wearout_classifier.toml` | 33 |
| LVF report | 3 |
| total | 2566 |

The main job's CPU use is its ngspice CPU time over its wall time times the workers, and the job prints it for each step. The table below compares the job on two cores (`taskset -c 0,1`, cache emptied) before and after every deck of a step went to one pool run. Before, the job printed no figure per step, so the whole job is given from `/usr/bin/time`, which counts the Python processes too.

| Job | Wall time (s) | CPU use |
|---|---|---|
| commit 549aa31, cells one after the other (whole job) | 183.9 | 0.50 |
| commit 2862682, calibration (one deck) | 7.9 | 0.49 |
| commit 2862682, classification (five transients and the VTH sweep) | 67.9 | 0.93 |
| commit 2862682, injection check (one deck) | 6.8 | 0.49 |
| commit 2862682, whole job | 92.7 | 0.85 |
| commit ee4a3cd, inverter bench (nine decks, 87 variants in one sweep) | 44.4 | 0.83 |

## 5. Repository layout

| Path | Contents |
|---|---|
| `wearout/` | Python package: kit, netlist, card, profile, provenance, extract, stress, inject, calibrate, study, inverter, fit, recovery, spice, pool, logic, liberty, nldm, grids, sampler, lvf, lvf_grids, seed_check, library, writer, mapping, design, spef, sta, paths, sdf, report, cli |
| `wearout/bench/` | signoff benches, one module each: classifier, injector, inverter, aged_arc, lvf, lvf_seed, paths, sdf |
| `decks/` | SPICE deck templates |
| `designs/` | Verilog designs for the mapping check, the gate-level designs and path sets of the timed paths, and the one-cell design of the SDF read-back bench |
| `sta/` | OpenSTA Tcl of the timed paths and the SDF check |
| `models/grids/` | committed index grids of every cell, from the grid study, and the LVF grids (`CELL.lvf.toml`) from the LVF grid study |
| `liberty/` | committed Liberty sample of inv_1 at both corners |
| `models/ageing/`, `models/activity/` | ageing model cards and activity profiles |
| `signoff/` | signoff configuration, locked limits, pending list |
| `tests/` | pytest suites; `tests/cases/` self-written inputs; `tests/fixtures/` files from elsewhere; `tests/faults/` planted faults |
| `reports/` | short committed reports, each naming the run that made it |
| `tools/lvf_probe/` | the linearity probe of section 1.10 and its output on buf_1 and clkinv_8 |
| `tools/lvf_cost/` | scripts of the LVF cost measurement (`measure.py`, `sens.py`) and their records in `records/`, made at commit bfec360; `analyse.py` remakes the tables of the LVF cost report and `records/figures.json` from them |
| `doc/` | design review table |
