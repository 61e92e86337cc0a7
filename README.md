# brisktank

brisktank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for the local oscillator of a low-power transceiver.
It is an NMOS cross-coupled oscillator whose tail current reaches the pair through a tail filter: a cap_cmim bypass at the tail drain and a 3 nH inductor to the pair's common source, which resonates that node at 2f0, so tail noise near 2f0 is not mixed into phase noise beside the carrier.
Every transistor is sg13_lv, and both inductors are lumped models outside the drawn core.

```
 vdd ──────────┬───────────────────────────────┐
               │ centre tap                    │
      ind_tank 2 nH differential, Q 10         │
     tankp ────┴──── tankn ────────┐           │
       │  vco_core                  │      vco_buffer ── outp, outn (30 fF each)
       │   vco_tank: varactors A and B, fixed MIM, band bank ── vctrl, b2 b1 b0
       │   vco_pair: cross-coupled NMOS
       └──────── common ────────────┘           │
                   │                            │ nbias
          ind_tail 3 nH, Q 8 (resonates common at 2f0)
                   │                            │
  vco_tailfilter:  tail ── 9.1 pF bypass ── vss │
                   │                            │
  vco_bias: tail x80 ── en switch ── RC gate filter ── diode ── ibias 50 uA
```

## Results

All figures are from the schematic with estimated wire loads; no layout is drawn yet.
Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives).
The worst value over the corners that the row names is given.
The figures are from the `signoff run signoff/vco.toml` inside `.ci/run` on a clean clone of commit d89812a, whose table is left in `build/signoff/vco/spec/table.md`.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| frequency, nominal code 4, 0.6 V, typical | 2.400 to 2.4835 GHz | 2.4421 GHz | tt | osc |
| frequency, nominal code, every corner | 2.25 to 2.65 GHz | 2.4103 GHz | ss_cold | osc |
| frequency over mismatch, 10 samples | 2.400 to 2.4835 GHz | 2.4440 GHz | tt | osc |
| tank amplitude over mismatch, 10 samples | at least 0.4 V | 0.771 V | tt | osc |
| band low edge, Vctrl 0.2 V, chosen code | at most 2.400 GHz | 2.3910 GHz | ss_cold (code 2) | tune |
| band high edge, Vctrl 1.0 V, chosen code | at least 2.4835 GHz | 2.5106 GHz | ff_hot (code 6) | tune |
| Kvco, 0.1 V steps | at most 300 MHz/V | 238.8 MHz/V | ff_hot | tune |
| tank amplitude over 0.2 to 1.0 V | at least 0.4 V | 0.675 V | ff_hot | tune |
| buffer output into 30 fF per side | at least 0.2 V | 0.449 V | ss_cold | tune |
| start-up to 90 %, from 1 mV | at most 100 ns (stretch 50 ns) | 13.3 ns | ss_cold | startup |
| tail filter attenuation at 2f0 | at least 12 dB | 24.0 dB | ff_hot | filter |
| phase noise at 1 MHz, Leeson estimate (model) | at most -112 dBc/Hz (stretch -118) | -114.6 dBc/Hz | ff_hot | pn |
| power, bias and buffer included | at most 7.5 mW | 6.61 mW | tt | startup |

The stretch phase-noise row is missed at tt and ff_hot; ss_cold gives -120.5 dBc/Hz.
The Leeson estimate takes f3 as the pair device's own flicker corner from .noise (7.1 to 7.6 MHz), which is pessimistic and adds about 9 dB.
The Verilog-A model and the band-select logic are not built, so their rows stand open in `signoff/pending`.

## Getting started

```
python3 -m pip install scipy pytest
make typical
```

`make typical` runs the whole oscillator at typical and prints its frequency, tank and buffer amplitude and supply current.
`make test` is what CI runs: pytest, then `signoff run signoff/vco.toml` whole.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which CI prints.

## Ports

| port | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| en | input | CMOS | high switches the tail and buffer currents on; the reference and its gate filter stay charged while ibias flows |
| ibias | input | 50 uA +-10 %, into the IP | reference current, sunk by a diode NMOS |
| vctrl | input | 0.2 to 1.0 V | tuning voltage |
| b2, b1, b0 | input | CMOS, static | band code, binary, 1 adds capacitance |
| outp, outn | output | at least 0.2 V peak differential | buffered LO into 30 fF per side |

The top cell is `vco vdd vss en ibias vctrl b2 b1 b0 outp outn` in `ip/vco.sp`.

## Band code

The band code is chosen by coverage.
With Vctrl at 0.2 V we take the lowest-capacitance code whose frequency is at most 2.395 GHz, which leaves 5 MHz for the count error of the future band-select logic.
Its frequency at 1.0 V must then be at least 2.4835 GHz, or no code covers.
The search is `brisktank.band.choose_code`, run bit by bit, and every command bench runs it again.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one block a file: vco_bias, vco_pair, vco_tank, vco_tailfilter, vco_buffer, vco_core, vco and the inductor models |
| benches/ | the plain ngspice decks osc and filter |
| brisktank/ | measurement code and the command benches tune, startup and pn |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest, the inputs it uses in tests/cases (written by make_cases.py) and the planted fault |
| doc/ | the design review and the design notes |
