# Range controller

The range controller (`rtl/malor_range_ctrl.sv`) drives the front end's range pin. With `auto` high it picks the
range from the two flags of the range detector, and with `auto` low it passes `rng_pin` through. It runs from a
10 MHz clock and is built from sky130hd standard cells by the stock OpenROAD flow.

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | in | 10 MHz clock |
| `rst_n` | in | Reset, active low. Asserts asynchronously and releases on the second rising clock edge after it rises. |
| `auto` | in | High for the automatic range, low for the manual range |
| `rng_pin` | in | Manual range, high for the low range |
| `up` | in | Detector flag, high while the mean photocurrent is above I_up (about 50 uA) |
| `down` | in | Detector flag, high while the mean photocurrent is below I_down (about 31 uA) |
| `range` | out | Range pin of the front end, high for the low range |

Every input except `clk` may change at any time. `up`, `down`, `auto` and `rng_pin` each pass a two-flop
synchroniser before the automatic logic uses them.

## Automatic mode

The controller holds one bit of state, the automatic range. The acting flag is `up` in the high range and `down`
in the low range, and the other flag is ignored.

- **Debounce.** The range changes when the synchronised acting flag has been seen high on 17 rising edges in a
  row, that is over 16 whole clock periods (1.6 us). A pulse shorter than 16 periods never changes the range,
  whatever its phase against the clock. A flag that rises and stays high changes the range 18 to 19 periods
  after it rises, the synchroniser included.
- **Hold-off.** Every range change clears the debounce and starts a hold-off of 256 periods (25.6 us), during
  which both flags are ignored. It covers the offset loop's recovery of up to 19 us after a range change, during
  which the flags are meaningless. With the acting flag high throughout, two range changes are at least 273
  periods (27.3 us) apart.
- **Hysteresis.** Between I_down and I_up neither flag acts, so the range stays where it is.

## Manual mode and mode changes

With `auto` low, `range` follows `rng_pin` through gates only, with no clock. Meanwhile the automatic range
follows the synchronised pin, and the hold-off is kept at its start.

When `auto` rises, the automatic range therefore already holds the pin's range, so `range` does not move. The
hold-off then runs in full before a flag can act, because the pin may have just been changed and the offset loop
may still be settling. A front end held in the high range by the pin in strong light thus moves to the low range
27.4 to 27.5 us after `auto` rises. When `auto` falls, `range` takes the pin's value at once.

## Reset

`rst_n` low clears every register and forces `range` low (the high range) at once in both modes, without a clock
edge. The internal reset is released by a two-flop synchroniser on the second rising edge after `rst_n` rises,
and the release starts a hold-off, so the front end stays in the high range for at least 25.6 us after reset
while the offset loop settles from power-up. `range` is known from the first assertion of `rst_n` on, even with
every other input unknown.

## Timing

| Figure | Periods | Time at 10 MHz |
|---|---|---|
| Flag pulse that is always ignored | under 16 | under 1.6 us |
| Flag pulse that always changes the range | 17 or more | 1.7 us or more |
| Acting flag rising to range change | 18 to 19 | 1.8 to 1.9 us |
| Hold-off after a range change, a release of reset or a rise of `auto` | 256 | 25.6 us |
| Least time between two range changes | 273 | 27.3 us |

## Verification

`rtl/malor_range_ctrl_tb.sv` is a self-checking Icarus testbench around a behavioural detector and offset loop.
The detector compares a mean photocurrent with I_up (45 uA) and I_down (20 uA) every 10 ns. These are the first
plan's thresholds, and since the controller sees only the flags, the checks hold for the placed 50 and 31 uA as
well. For 19 us after every range change the model gives wrong flags instead, both held high (the worst case for a switch back) or toggling at
random. The testbench checks:

- a switch at 60 uA and back at 10 uA, each 1.6 to 1.92 us after the photocurrent step (1.81 to 1.89 us in
  the run), and no switch back through the loop's settling;
- no change after glitches of 1, 3, 8, 15 and 15.9 periods on the acting flag, nor after a long pulse on the
  other flag, and a change after a 17-period pulse;
- the hold-off, with the acting flag calling for a switch back at once, under both settling models;
- no change at 30 uA in either range, and on a slow ramp (0.1 uA/us) up through I_up, down through I_down and
  up again, exactly one change at each crossing, within 0.25 uA of its threshold;
- manual mode, where `range` follows 24 toggles of `rng_pin` within 0.1 ns and ignores the light;
- `auto` rising while lit, with the pin on the right range (no change) and on the high range (a change only
  after the hold-off and the debounce), and `auto` falling.

`rtl/malor_range_ctrl_reset_tb.sv` asserts `rst_n` with every input unknown, then with every input pulling towards
the low range in both modes, releases it between clock edges, asserts it again with the clock stopped, and
applies a 3 ns pulse. It checks that `range` is low at once, that the internal reset is released on a clock edge
one to two periods after `rst_n` rises, that every register is known, and that the hold-off runs after release.
It samples `range` every 10 ns from the first assertion on and counts every unknown sample.

The `logic` command testbench (`python3 -m malor.logic_bench`) compiles both with `iverilog -g2012`, runs them with
`vvp` and prints their counts. It fails when a tool is missing, a run ends early or a count is missing or
garbled. The rows hold the failures and the unknown outputs of each testbench to zero and the number of checks
to a minimum, so a testbench that stops early fails. The planted fault `debounce_not_cleared`
(`tests/faults/debounce_not_cleared.patch`) keeps the debounce count when the flag drops, so the glitches add up.
It must fail `logic_failures`.

| Row | Bound | Result |
|---|---|---|
| `logic_failures`, `logic_unknowns` | exactly 0 | 0, 0 |
| `logic_checks` | at least 70 | 73 |
| `reset_failures`, `reset_unknowns` | exactly 0 | 0, 0 |
| `reset_checks` | at least 30 | 36 |

These come from `signoff sim signoff/malor.toml logic --corner tt` (1.2 s). The same command on a patched copy
in `build/` read `logic_failures = 10`, the first of them on the 15-period glitch.

## Co-simulation

`rtl/malor_range_ctrl_cosim.sv` wraps the controller for ngspice's `d_cosim` through Icarus, with one input
vector {`clk`, `rst_n`, `auto`, `rng_pin`, `up`, `down`} and one output vector {`range`}. ngspice maps the first
net of a vector to its most significant bit, so the nets are listed in that order. `make cosim` compiles it into
`build/logic/malor_range_ctrl_cosim.vvp`. A scratch deck in `build/` with kit-free sources and bridges, not kept,
showed `range` following the pin in manual mode and switching 27.45 us after `auto` rose with `up` high.

## Flow

`flow/run_flow.sh` runs the stock OpenROAD flow for sky130hd (`flow/config.mk`, slang front end, 30% core
utilisation, CORNERS = slow fast with the ss_100C_1v60 and ff_n40C_1v95 libraries, a hold margin of 0.1 ns,
two cores) and its KLayout DRC into a work folder under the run's own folder. `flow/slack.tcl` then reads the
final database, SDC and SPEF into OpenSTA and reports the worst setup and hold slack at each corner.
`flow/constraint.sdc` sets a 100 ns clock, a fifth of the period as input and output delay on every other port, and
a derate of 0.95 early and 1.05 late. The `flow` command testbench (`python3 -m malor.flow_bench`) runs both and
prints the figures below. Each slack is the least over the clock and asynchronous (reset recovery and removal)
path groups.

| Figure | Row | Result |
|---|---|---|
| `setup_slack_slow_ns` | at least 0 | 58.816 |
| `setup_slack_fast_ns` | at least 0 | 59.589 |
| `hold_slack_slow_ns` | at least 0 | 0.394 |
| `hold_slack_fast_ns` | at least 0 | 0.188 |
| `route_drc_errors` | exactly 0 | 0 |
| `antenna_violations` | exactly 0 | 0 |
| `drc_markers` | exactly 0 | 0 |

These come from `signoff sim signoff/malor.toml flow --corner tt`, which took 103 s. The routed controller has
25 flip-flops (`dfrtp_1`) among 136 cell instances besides the fill, 1,217 um2 of cell area on a 3,753 um2 die. The flow's LVS is not run,
because it fails as installed on a pin-count mismatch in the platform's spare cell.
