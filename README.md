# brisktank

brisktank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for the local oscillator of a low-power transceiver.
It is an NMOS cross-coupled oscillator whose tail current reaches the pair through a tail filter: a cap_cmim bypass at the tail drain and a 3 nH inductor to the pair's common source, which resonates that node at 2f0, so tail noise near 2f0 is not mixed into phase noise beside the carrier.
Every transistor is sg13_lv, and both inductors are lumped models outside the drawn core.
The core (the pair, both varactor sections, the fixed MIM and the band bank) is drawn in Magic, and every bench simulates its extracted netlist; the bias, tail filter and buffer are still schematics with estimated wire loads.
`vco_macro` holds the four blocks that will make up the hard macro, and `vco` adds the two inductors at its tankp, tankn, tail and common nets.

```
 vdd ──────────┬───────────────────────────────┐
               │ centre tap                    │
      ind_tank 2 nH differential, Q 10         │
     tankp ────┴──── tankn ────────┐           │
       │  vco_core                  │      vco_buffer ── outp, outn (30 fF each)
       │   vco_tank: varactors A and B, fixed MIM, band bank ── vctrl, b2 b1 b0
       │   vco_pair: cross-coupled NMOS, 160 um / 0.2 um a side
       └──────── common ────────────┘           │
                   │                            │ nbias
          ind_tail 3 nH, Q 8 (resonates common at 2f0)
                   │                            │
  vco_tailfilter:  tail ── 9.1 pF bypass ── vss │
                   │                            │
  vco_bias: cascode (RC on its gate) ── tail x68 ── en switch ── gate filter (MOS C) ── diode ── ibias 50 uA
```

The tail's gate filter is 12 kohm of rppd into a 350 pF thin-oxide MOS capacitor (sg13_lv_nmos, 6400 um / 5 um, channel on vss), about 0.032 mm² of gate where the former 103 pF of MIM took 0.069 mm².
Its gate current lowers the tail's gate by 0.2 to 1.6 mV over the CI corners (gate_filter bench in the CI run of commit 0f3c876, bias block as schematic), held to 2 mV by its own row.
Its RC of 4.1 us keeps the tail's noise at 1 MHz within 0.22 dB of the MIM filter's (`make gate-filter-noise` on commit 58b58ab, schematics; design notes, gate filter too large in MIM).

The behavioural model in `model/vco.va` is fitted to the transistor runs at each corner and stands in for the oscillator in logic benches.

## Results

Every figure below is from the `signoff run` of `signoff/vco.toml` inside `.ci/run` on a clean clone of commit 0f3c876 in a `mktemp -d` folder with an empty HOME, whose table is left in `build/signoff/vco/spec/table.md`.
Both configurations ended SIGNOFF PASS.
That CI run took 18.5 minutes on 8 cores and 72.7 core-minutes of user time (`/usr/bin/time` around `.ci/run`), while `make corners JOBS=4` ran on the same machine.
The CI run of commit 54657f5 on an otherwise idle machine, which adds only documents and the pending row of the corner record, took 14.9 minutes and 72.2 core-minutes and gave the same tables.
The CI run of commit aa5cdc5, which changes only documents and the datasheet generator's words, took 19.1 minutes and 93.4 core-minutes and gave every worst figure of the table below; why its user time lies 21 core-minutes above that of commit 54657f5 was not found.
The CI run of commit a2d2a28, before the MOS gate filter and the new netlist levels, took 18.6 minutes and 89 core-minutes, and the design notes give those of commits ed204af and f98b2dc.
`doc/datasheet.md` and its plots were written by `make datasheet` from the CI run of commit 09839d6, so they still show the MIM gate filter and the tail inductor inside vco_tailfilter; the en pin and the start-up row's conditions carry the words of the current generator.
vco_core is simulated from its extracted layout in every bench, while vco_bias, vco_tailfilter and vco_buffer are still schematics with estimated wire loads, so signoff labels each row "met on the schematic".
Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow passives, ibias 45 uA), ss_hot (1.08 V, 85 C, slow passives, ibias 45 uA) and ff_hot (1.32 V, 85 C, fast passives, ibias 55 uA).
Every transistor row is met at all four corners, and the worst value over the corners that the row names is given.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| frequency, nominal code 3, 0.6 V, typical | 2.400 to 2.4835 GHz | 2.4503 GHz | tt | osc |
| frequency, nominal code 3, every corner | 2.25 to 2.65 GHz | 2.3996 GHz | ss_hot | osc |
| frequency over mismatch, 10 samples | 2.400 to 2.4835 GHz | 2.4521 GHz | tt | osc |
| tank amplitude over mismatch, 10 samples | at least 0.4 V | 0.652 V | tt | osc |
| band low edge, Vctrl 0.2 V, chosen code | at most 2.400 GHz | 2.3884 GHz | ff_hot (code 5) | tune |
| band high edge, Vctrl 1.0 V, chosen code | at least 2.4835 GHz | 2.4971 GHz | ss_cold (code 2) | tune |
| Kvco, 0.1 V steps | at most 300 MHz/V | 262.5 MHz/V | ss_hot | tune |
| tank amplitude over 0.2 to 1.0 V | at least 0.4 V | 0.466 V | ss_hot | tune |
| buffer output into 30 fF per side | at least 0.2 V | 0.339 V | ss_hot | tune |
| start-up to 90 %, from 1 mV | at most 100 ns (stretch 50 ns) | 8.93 ns | ss_cold | startup |
| tail filter attenuation at 2f0, worst of the eight codes | at least 12 dB | 25.07 dB | ff_hot | filter |
| phase noise at 1 MHz, Leeson estimate (model) | at most -112 dBc/Hz (stretch -118) | -119.4 dBc/Hz | ss_hot | pn |
| power, bias and buffer included | at most 7.5 mW | 5.51 mW | tt | startup |
| Verilog-A model against transistors at 0.6 V (model) | at most 1 % | 0.163 % | ss_cold | model |
| band-select bench around the model, failed checks | 0 | 0 of 92 | RTL | bandsel_sim |
| band-select outputs unknown after reset, RTL and Yosys netlist | 0 | 0 | RTL | bandsel_reset |
| band-select routing and DRC violations, stock OpenROAD flow | 0 | 0 | flow | bandsel_flow |
| band-select setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 2.852 ns (slow), 0.109 ns (fast) | flow | bandsel_flow |

The own rows hold as well: band guard at least 11.6 MHz (limit 5, at ff_hot), device stress at most 1.40 V (limit 1.65, at ff_hot), loop gain at least 2.23 (limit 2, at ss_hot), tail shortfall after enable at most 1.79 % (limit 5, at ss_cold), tail headroom at least 96.1 mV (limit 80), tail drain spread at most 2.83 % (limit 5), sink headroom at least 109.6 mV (limit 50), the gate filter's leakage drop at most 1.58 mV (limit 2, at ff_hot) and its capacitance at least 2.87 times the MIM array's (limit 1, at ss_hot).
Both stretch rows are met.
The phase-noise figure is the power sum of the Leeson term with f3 from the impulse sensitivity, the AM-to-PM term and the gate-feed term, and the pn bench prints each term and the pessimistic device-corner bound (-111.9 dBc/Hz at ss_hot).
The AM-to-PM term takes the tail's noise from a .noise run of the whole bias block, 44.7 to 54.2 pA/√Hz at 1 MHz over the corners (43.6 to 55.2 with the MIM filter in the CI run of commit a2d2a28).
The model row compares the model's frequency at 0.6 V, a point left out of its fit, with the transistors', and is met at every corner (0.031 to 0.163 %).
The band-select search takes 41.45 µs, or 55.25 µs when code 7 is counted, and the flow's derate reads back as 5 %.
Four planted faults are caught in the same run:
- the bypass entered in the wrong unit (tail filter row, -4.57 dB at ff_hot);
- the tail's gate put on the reference diode, which takes the gate filter out of the tail's noise path (phase-noise row, -107.95 dBc/Hz at ss_cold);
- the logic's compare at 2.400 GHz in place of 2.395 GHz (band-select bench, 10 failed checks);
- a pair gate on the wrong side of the drawn core (LVS of `signoff/core.toml`).

`signoff run signoff/core.toml` in the same run ended SIGNOFF PASS on the drawn core: zero DRC errors, an LVS match of 66 devices and 9 ports, the planted layout fault caught, and f0 at code 3 from 2.3996 GHz (ss_hot) to 2.4824 GHz (ff_hot).
The layout moved code 4 at tt down by 79 MHz, from 2.5181 GHz on the schematic to 2.4392 GHz extracted, so the fixed MIM was first trimmed from 20.85 um to 19.7 um square.
The bank units were then made larger (9 x 9.9 um with an 18 um switch) so that slow MOS with fast passives finds a code, and with a 19.8 um fixed MIM the search picks code 3 at typical.
doc/core_layout.rst describes the drawing and its wire resistance.

Outside CI, `make corners JOBS=4` on commit cb172ed (doc/corners.rst, the circuits, layout and benches of the current tree) took 54.5 minutes and 198 core-minutes beside the CI run above.
Every row of the specification is met over the whole range with ibias at 45 uA for wcs passives and 55 uA for bcs passives; bcs with 45 uA and wcs with 55 uA were not run.
Over those corners the band guard is at least 5.10 MHz, the chosen code reaches at least 13.6 MHz over 2.4835 GHz at 1.0 V, Kvco is at most 277.6 MHz/V, the tank at least 0.462 V and device stress at most 1.592 V against 1.65 V.
The own row sink_headroom is missed at -40 C, 1.08 V and fast passives in tt, ss, ff and sf MOS (25.3 to 46.2 mV against 50 mV, least at Vctrl 0.2 V in the chosen code), which the record now measures in the tune bench over 0.2 to 1.0 V where the earlier records took the osc bench's nominal code and 0.6 V (design notes, sink headroom at cold, low supply and fast passives).
`signoff/pending` lists those corners and the drawn core's own bank-unit cut budget (11.2 % against 10 % at ss_hot with high-corner cuts, from `make layout` and `make bank-unit-ohms`), and neither is a row of the specification.

## Behavioural model

`model/vco.va` (OpenVAF) integrates the phase on an internal node with `ddt` and has no events.
Its frequency is 1 / (2π·sqrt(L·C)), with L the tank's 2 nH and C the sum of a fixed part, the band code times one bank step, and a cubic in Vctrl.
The phase node has no operating point, so every transient of the model starts with `uic`, and the model bench checks that vctrl and the band pins start at their sources.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | logic levels of the band pins and of div |
| vctrl | input | tuning voltage |
| b2, b1, b0 | input | band code, read against vdd/2 through a smooth threshold |
| tankp, tankn | output | the tank voltage, `amplitude` peak differential about vdd |
| div | output | the LO divided by `ratio` (16 unless set), a smooth square wave from vss to vdd |

The model bench fits it at each corner from its own transistor runs: the band search, the chosen code at 0.2, 0.4, 0.8 and 1.0 V, and the next code down at 0.2 and 1.0 V for the bank step, eight runs in all.
The run at 0.6 V is kept out of the fit and serves as the reference for the model row.
`make model` fits and compiles the model at the four CI corners and writes the parameters into `tests/cases/model_<corner>.txt` through `tests/cases/make_model_cases.py`; those of commit cb172ed are committed.
It also writes `tests/cases/model_sources.txt`, a SHA-256 of every `ip/*.sp`, `layout/*.tcl`, `layout/resistor_layers.py` and `model/vco.va` and one combined digest that each parameter file repeats (`brisktank.sources`).
`tests/test_model_sources.py` fails, naming each changed, new or missing file, once the tree no longer matches that record, so `make model` must be run again after any change to a circuit or the layout.

## Getting started

```
python3 -m pip install scipy pytest
make typical
```

`make typical` draws the core when `build/layout/vco_core.gds` is missing or older than its script, then runs the whole oscillator at typical and prints its frequency, tank and buffer amplitude and supply current.
On a fresh clone of commit 0f3c876 with an empty HOME it printed 2.45032 GHz, 0.675 V and 4.588 mA.
`make test` is what CI runs: pytest, `make layout`, then `signoff run` of `signoff/vco.toml` and of `signoff/core.toml`.
`make model datasheet` fits the model at the four CI corners, then runs `signoff run` of both configurations where their tables are missing and writes `doc/datasheet.md` with its plots (matplotlib is installed from PyPI if missing).
On a fresh clone of commit 3c403d5 with an empty HOME it took 21.2 minutes and 103 core-minutes with `JOBS=4`, both runs ended SIGNOFF PASS, the fitted parameters in `tests/cases` came out the same as those committed, and the datasheet differed from the committed one only in the commit it names.

The project needs ngspice 45 with its d_cosim code model and ivlng.vpi, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout and its Python module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which CI prints.

| target | what it does |
|---|---|
| `make layout` | draws vco_core with `layout/vco_core.tcl` into `build/layout/vco_core.mag` and `.gds`, adds the resistor layers that Magic leaves out, runs `make rules`, and prints the area, each capacitor branch's cut counts and cut resistance and the mirror XOR by layer into `build/layout/core_figures.txt` (`layout/core_figures.py`) |
| `make rules` | the project's own LU.b and wide-line spacing measurement (`layout/kit_rules.py`) on the GDS, worst distance and violation count for each rule |
| `make extract` | `signoff extract` of vco_core into `build/extracted/vco_core.spice`, then the wiring capacitance on tankp, tankn and common (`layout/extracted_caps.py`) |
| `make layout-png` | redraws `doc/vco_core_layout.png` from the GDS |
| `make corners` | osc and tune over the whole range (40 corners), osc over 50 mismatch samples, the three start-up checks, then writes `doc/corners.rst` |
| `make current-sweep` | pn at tt and ss_hot with ibias from 35 to 55 uA, then writes `doc/amplitude_current.png` |
| `make model` | the model bench at the four CI corners, then the fitted parameters into `tests/cases` |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` of both configurations (`brisktank/datasheet.py`), running either first where its table is missing |
| `make bank-unit-ohms` | the bank switch's on-resistance and the plate pull-up's resistance at the CI corners (`benches/bank_unit_ohms.sp`) |
| `make pair-cgg` | the gate capacitance of one pair half in four forms (`benches/pair_cgg.sp`, design notes, layout moved the band) |
| `make moscap` | density, gate current and non-quasi-static series resistance of the gate filter's MOS capacitor at 5, 2 and 1 um channels, at the CI corners (`benches/moscap.sp`) |
| `make gate-filter-noise` | tail noise at 1 MHz of the bias block against that of commit e645844 with its MIM gate filter, at the CI corners (`benches/bias_noise.sp`) |
| `make cases` | writes the pytest inputs in `tests/cases` |

`JOBS` sets how many runs a sweep starts at once (4 unless given).
The corner record in doc/corners.rst is from `make corners JOBS=8` on commit 045e59e, run through in one go in 38 minutes and 281 core-minutes here; the record of commit 65eabe3, before the records were shortened, took about 94 minutes.
The record before it, of commit 719b278, was made in about two and a half hours with fewer jobs, and its steps after osc were run by hand, because signoff sim exits 1 when a row misses and the target then stopped; commit 719b278 lets the sweep go on past missed rows.

## Ports

| port | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| en | input | CMOS | high switches the tail and buffer currents on; the reference and its gate filter stay charged while ibias flows. The start-up figure assumes that ibias has flowed for several time constants of the 4.1 us gate filter before en rises. With en raised at power-up, the tank reaches its amplitude only once the gate filter has charged, microseconds later. |
| ibias | input | 50 uA +-10 %, into the IP | reference current, sunk by a diode NMOS |
| vctrl | input | 0.2 to 1.0 V | tuning voltage |
| b2, b1, b0 | input | CMOS, static | band code, binary, 1 adds capacitance |
| outp, outn | output | at least 0.2 V peak differential | buffered LO into 30 fF per side |

The top cell is `vco vdd vss en ibias vctrl b2 b1 b0 outp outn` in `ip/vco.sp`.

## Band code

The band code is chosen by coverage.
With Vctrl at 0.2 V we take the lowest-capacitance code whose frequency is at most 2.395 GHz, which leaves 5 MHz for the count error of the band-select logic.
Its frequency at 1.0 V must then be at least 2.4835 GHz, or no code covers.
The search is `brisktank.band.choose_code`, run bit by bit, and every command bench runs it again.

## Band-select logic

`rtl/vco_bandsel.sv` chooses the band code by counting the LO against the reference, with Vctrl held at 0.2 V.
It runs the search of `brisktank.band.search_code` MSB first.
Each trial applies a code, waits for the bank to settle, and counts div (the LO divided by 16) over a window of the 40 MHz reference.
A count above 1916, which is 2.395 GHz, means the trial code runs too fast, and the search moves to more capacitance.
When all three trials run too fast, code 7 is counted as well, and no_cover is raised if it also lies above 2.395 GHz.
no_cover is raised as well when any count of the search is under 1280 (1.6 GHz).
A dead or missing LO counts nothing and would otherwise end the search at code 0 as if that code covered.
The floor lies far under every real code, the lowest of which at 0.2 V is about 2.20 GHz (code 7 of the ss_hot case with its tuning curve moved by +0.2 V).

div is counted in its own clock domain by a free-running 12-bit counter, which reaches the reference domain in Gray code through two flip-flops.
The count is the difference of two samples taken exactly 512 reference cycles apart, so the synchroniser's latency cancels.
Reset is asserted at once and released in each domain through two flip-flops on that domain's clock.

| port | direction | function |
|---|---|---|
| clk_ref | input | reference clock, 40 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | requests a search through a two-stage synchroniser, driven from reset on and held at each level for at least two clk_ref periods (50 ns) |
| div | input | the LO divided by 16, up to about 182 MHz |
| code[2:0] | output | band code to b2..b0: 0 after reset, the trial code during a search, the result when done |
| done | output | falls on the third rising edge of clk_ref after start rises, and is high again while code holds its result |
| no_cover | output | high with done when code 7 still counts above 2.395 GHz at Vctrl 0.2 V, or when a count fell under 1280 (1.6 GHz), as with a dead LO. It does not mean that no code covers, because code 7 between 2.395 and 2.400 GHz still covers the band. |

A search begins in idle when the synchronised start is high and the armed flag is set.
The flag is set by reset and in idle whenever the synchronised start is low, and it is cleared when a search begins.
A start held high through reset therefore begins one search when reset is released, and every later search needs start to be seen low in idle first.
A start that rises during a search begins no search, except in the last clk_ref period before done rises, where the synchroniser still shows it low to the idle state, so that search begins two cycles after done rises.
A start pulse shorter than one clk_ref period can fall between two edges and be missed.

A controller raises start, waits for done to fall and then to rise, and reads code and no_cover.
It must wait for the fall first, because done still holds the previous result for two clk_ref edges after start rises.
It then drops start for at least 50 ns before the next search.

| figure | value |
|---|---|
| reference | 40 MHz, ±100 ppm assumed |
| div at 2.395 GHz | 149.69 MHz |
| window | 512 cycles, 12.8 µs |
| one count | 1.25 MHz of LO |
| compare | more than 1916 counts is over 2.395 GHz |
| floor | fewer than 1280 counts in any trial sets no_cover |
| settling wait | 40 cycles from a code change to the first sample, at least 37 of them (925 ns) before the window opens |
| slowest bank plate | 0.47 Mohm pull-up into 0.2 pF, 94 ns, so the wait is 9.8 time constants |
| trial | 552 cycles, 13.8 µs |
| search | 41.45 µs from the rise of start to the rise of done, or 55.25 µs when code 7 is counted (bandsel_sim) |

The count error must stay under the 5 MHz between the compare and 2.400 GHz.

| source | LO error |
|---|---|
| quantisation, one count | 1.25 MHz |
| window edges through the synchronisers, one more count | 1.25 MHz |
| reference tolerance, 100 ppm | 0.24 MHz |
| settling left after the wait | under 0.01 MHz |
| total | 2.74 MHz |

Each sample reads the Gray count either before or after a div edge, so we allow one more count for the two window edges.
A window of 256 cycles would make one count 2.5 MHz, and the total would then exceed 5 MHz.

### Testbenches of the logic

bandsel_sim (`brisktank/bandsel.py`) runs the RTL in Icarus through ngspice's d_cosim around the Verilog-A model.
The reference, reset and start are sources with 100 ps edges behind resistors, Vctrl is a source behind 10 kohm and 10 pF, and code drives b2..b0 through a bridge and 1 kohm.
Every run makes two searches without a reset between them.
The first runs with Vctrl at 1.0 V.
Then start falls and the Vctrl source steps to 0.2 V, and 1 µs later (ten time constants) start rises again for the second search, which gives the band code.
In most cases the first search ends at a higher code than the second, and in 12 of them with no_cover, so a result or a no_cover left over from the first search fails the second.

Each case is a parameter set of the model in `tests/cases/bandsel/`, written by `tests/cases/make_bandsel_cases.py`.
The 23 cases are:
- the four fitted corners, each also with its tuning curve moved by +0.2 V and -0.2 V
- codes placed 0.4 count either side of 2.395 GHz, 0.15 count under it, 1.5 counts over it, and 3.5 MHz over it (codes 2 and 5)
- code 0 and code 7 placed 3.5 MHz under 2.395 GHz, with every other code over it for code 7
- two cases in which no code covers
- a dead LO, the tt model with the logic's div input held low at its bridge

The expected outcome of each search comes from the case's parameters through `brisktank.tuning.frequency` and `brisktank.band.search_code` at that search's Vctrl, and a dead LO expects code 0 with no_cover.
With the bench's exact reference a code at or under 2.395 GHz never counts above 1916, while a code up to one count over it may count 1916 and be taken.
A result therefore passes only if it lies between the outcomes of an exact search with the compare at 2.395 GHz plus one count (1.25 MHz) and with the compare at 2.395 GHz less 0.1 count, which allows for the transient's own frequency error.
No code over 2.39625 GHz can be taken.
A compare at 1918 would take the code 1.5 counts over, and one at 1920 those 3.5 MHz over as well.
A compare at 1913 or 1914 would turn down the codes 0.4 and 0.15 count under, and a compare of at least 1916 would do so whenever the window holds 1916 div edges.
Every case makes four checks, the code and the no_cover of each search, so the bench makes 92.
A run fails the bench (non-zero exit) on d_cosim's warning of mismatched port counts, on any ngspice error, on a done that does not rise once in each search, on a pin that does not start at its source, on a Vctrl more than 1 mV from 0.2 V when the second search starts, or on a result that can't be read.
With a wrong co-simulator name ngspice printed that warning and then hung in two of three hand runs, so the bench stops ngspice as soon as the warning appears.
The transient runs with a 1 ns tmax, so every half period of div holds at least two time points, and at most four runs go at once.
`signoff sim` of bandsel_sim and bandsel_reset at tt on three cores, on the working tree above commit eff0d38, took 73 s and 3.4 core-minutes (117 s user and 86 s system time).

bandsel_reset (`benches/bandsel_reset_tb.sv`) drives start low from time 0 and leaves div at X until reset is released, after which div toggles at about 150 MHz.
It counts the output bits that are X or Z from the assertion of reset until 100 reference cycles after release.
The same testbench runs on the RTL and on the netlist that Yosys makes of it (`read_slang`, `synth -top vco_bandsel`, `dffunmap` and `write_verilog -noexpr`, simulated with Yosys's `simcells.v`), and unknown_outputs is the larger of the two counts.
The netlist run catches a state register left out of reset, which the RTL run misses because there the unknown state falls into the default branch and recovers.
The enable flip-flops are unmapped into multiplexers first, because the enable flip-flop of `simcells.v` holds its value on an unknown enable and would hide that.
The planted fault `tests/faults/threshold_at_band_edge.patch` compares the count with 1920 (2.400 GHz).

### Place and route

bandsel_flow (`brisktank/bandsel_flow.py`) takes the logic through the stock OpenROAD flow for ihp-sg13g2 to the final GDS, with the design configuration in `flow/bandsel/`.
The SDC clocks clk_ref at 25 ns and div at 5.5 ns.
The two clocks are unrelated, so the Gray count, rst_n and start are each bounded by 5.5 ns to their synchronisers and have no hold check.
Outputs are budgeted 5 ns against the mean clock arrival, and a 5 % derate, early and late, applies to cells and nets.
The flow repairs timing at the slow and fast corners with 0.1 ns margins, after the SDC is read again on the built clock tree.
Clock-tree leaves hold at most 8 sinks, and the tree's buffers stand at most 50 µm apart.
Tracks are 0.48 µm by 0.42 µm on Metal1 to Metal5, pins lie on the top and bottom edges clear of the supply rings' via stacks, and the fill has no decap cells.

The bench counts the router's violations and the markers of the flow's KLayout deck on the final GDS.
The deck's 15 die-wide density and coverage rules are printed apart and not counted, because a block this small breaks them on its own, and they belong to the chip after fill.
The kit's full KLayout deck is not run here (126 s on one thread).
Timing is judged in one OpenROAD session per corner, with only that corner's Liberty loaded and the flow's extracted parasitics at nominal RC, so the RC corners are not applied.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one block a file: vco_bias, vco_pair, vco_tank, vco_tailfilter, vco_buffer, vco_core, vco_macro, vco and the inductor models |
| layout/ | `vco_core.tcl` (the drawn core), the resistor-layer fix-up, the own rule script, the branch and symmetry figures, the extracted-capacitance sums and the PNG plot |
| rtl/ | `vco_bandsel.sv`, the band-select logic |
| flow/ | `bandsel/`, the band-select logic's design configuration for the stock OpenROAD flow |
| benches/ | the plain ngspice decks osc, filter and mirror, the hand-run decks of the pair's gate capacitance, the bank unit, the MOS capacitor and the bias block's noise, and the logic's reset testbench |
| brisktank/ | measurement code, the model fit and its source record, the datasheet generator and the command benches tune, startup, pn, gate_filter, model, bandsel, bandsel_reset and bandsel_flow |
| model/ | `vco.va`, the behavioural model |
| signoff/ | `vco.toml` (the oscillator on the extracted core), `core.toml` (the drawn core), the locked limits and the open items |
| sweeps/ | the whole-range corner list (`range.toml`, written by `make_range.py`) and the report that writes `doc/corners.rst` and the current plot |
| tests/ | pytest, the inputs it uses in tests/cases (each set written by its `make_*.py` there) and the planted faults |
| doc/ | the datasheet and its plots, the design review, the design notes, the drawn core with its wire resistance, and the corner record |
