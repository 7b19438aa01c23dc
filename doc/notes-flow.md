# Trim logic: flow and reset test

## Flow

The trim logic goes through the kit's stock OpenROAD flow (ORFS, sky130hd platform) without
any change to the flow itself. `flow/run.sh OUTDIR` runs the flow's own Makefile with
`flow/config.mk`, and every working folder of the flow (logs, objects, reports, results) is
put under OUTDIR, so nothing is written into the flow's installation or the repository.
`make flow` runs it into build/flow/ through the flow bench, and the sign-off tool runs the
same bench into its own folder.

Synthesis maps on the platform's typical Liberty. Every later step repairs timing at two
corners, and the router's own DRC and antenna repair close the layout. The kit has no slow
view at 1.7 V, so the slow corner is taken at 1.60 V and -40 C, below the analog slow corner.
The fast corner is 1.95 V and 100 C, the kit's nearest view to 1.9 V and 105 C.

| setting | value |
|---|---|
| slow Liberty | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast Liberty | sky130_fd_sc_hd__ff_100C_1v95 |
| die, core (um) | 70 x 70, about 59 x 59 |
| placement density | 0.5 |
| setup and hold repair margin | 0.1 ns |
| router seed (OR_SEED) | 42 |
| threads (NUM_CORES) | nproc, or the caller's NUM_CORES |

The stock final report gives one worst setup slack over both corners and one worst hold
path. A hook of the flow (POST_FINAL_REPORT_TCL, flow/corner_slack.tcl) therefore appends to
that report the time unit, each corner's worst setup and hold paths to 1 ps, and the overall
worst setup and hold slacks, in the report's own section format.

### Constraints

clk is 10 MHz (100 ns). Cells and nets carry a 5% derate, early 0.95 and late 1.05, and the
clock an uncertainty of 0.25 ns. Inputs are driven by a buf_2 and outputs load 10 fF.

| port | input or output delay (ns) | reason |
|---|---|---|
| cmp | 50, min and max | The comparator decides while clk is low and its latch holds while clk is high, so cmp changes only after the fall. |
| rst_n, start, fuse_valid, fuse_code | max 20, min 0 | System logic on the same clock. |
| code | max 95, min 0 | The tank's 50 ns settling budget counts from the rise, so code must reach the DAC buffers within 5 ns of it. |
| busy, done, fuse_data, fuse_wr | max 20, min 0 | System logic on the same clock. |

### Result

Made by `make flow` in a fresh clone of the branch (commit de74071) with an empty HOME and
NUM_CORES=3, on this machine. An earlier clone and `signoff sim signoff/cuelc.toml flow
--corner tt_1v8_25` gave the same three figures, in 62 s and 67 s of wall time.

| figure | value |
|---|---|
| violations (routing DRC, antenna nets, setup and hold counts) | 0 |
| setup_slack_ns, worst of slow and fast | 2.735 (code[2] at slow; 4.064 at fast) |
| hold_slack_ns, worst of slow and fast | 0.115 (trial[4] at fast; 0.895 at slow) |
| cells after routing, without fill and taps | 133, of which 31 hold buffers |
| wall time, 3 threads | 61 s |
| CPU time (user + system) | 77 s |

Setup is bound by the 5 ns allowed to code after the rise. The 31 hold buffers (dlygate4sd3)
come from the zero minimum input delay of the system inputs against the clock tree's latency,
the 0.25 ns uncertainty and the 0.1 ns margin at the fast corner. The routed GDS also passes
the platform's KLayout deck (sky130hd.lydrc, run on one thread from a copy in build/) with no
item.

### Reading the reports

flow/report.py reads the final report (6_finish.rpt) and the route log (5_2_route.log) and
prints the three figures of the flow bench. Slacks are scaled by the time unit of the report.
The per-corner worst must agree with the overall worst to 1.5 ps, and each slack's sign must
match its MET or VIOLATED. A missing section, a path without a slack or a corner, and a route
log that does not reach the end of detailed routing each stop the reader with a message.

`make flow-test` runs the reader on report excerpts in tests/cases/flow/, each with its
expected figures or the message it must stop with.

| case | what it shows |
|---|---|
| slow_setup_worse | setup 2.735 at slow against 4.064 at fast, hold worse at fast |
| fast_setup_worse | setup 1.874 at fast against 3.512 at slow, worse path second, hold worse at slow |
| negative_setup | -0.412 ns read with its sign, three setup violations counted |
| picoseconds | a report in ps gives the same figures in ns |
| counted_violations | last routing count (4) plus last antenna net count (2) plus one hold violation |
| garbled_slack, sign_lost | a slack that is no number, or lost its minus sign, fails |
| cut_report, corner_missing, units_missing | a cut report, a corner's section missing or no time unit fails |
| worst_disagrees | per-corner worst unequal to the overall worst fails |
| route_unfinished | a route log without the end of detailed routing fails |

Each of these slips, applied by hand to a copy of the reader, made at least one case disagree:
the best corner or the first or last path taken in place of the worst, the time unit ignored,
a factor of 2, slack taken as its magnitude, the first routing or antenna count taken in
place of the last, and the antenna or timing counts left out.

## Reset test

tests/logic/cuelc_trim_reset_tb.sv runs in Icarus (iverilog -g2012). It holds rst_n low with
every input known, releases it and runs a search for eight cycles. It then starts a second
search, asserts rst_n in the middle of it with start, cmp, fuse_code and fuse_valid at x, and
releases it and searches again with known inputs. Each check counts the output bits (code,
busy, done, fuse_data, fuse_wr) that are not 0 or 1. Checks fall in the middle of clk's low
half, and one follows each assertion by 1 ns to see the asynchronous clear.

`make logic-reset` fails unless the design gives reset_unknowns = 0, and it applies each
tests/cases/reset_*.patch to a copy of the RTL and fails unless that copy gives unknowns.

| run | reset_unknowns | checks |
|---|---|---|
| rtl/cuelc_trim.sv | 0 | 24 |
| reset_fuse_data_unreset (fuse_data left out of the reset branch) | 55 | 24 |

The slip's 55 are the five fuse_data bits at the four checks in reset and the seven after
release until the first search writes them.

## Failures met

- The first flow run with the per-corner hook stopped at the final report with STA-0564.
  report_units takes no output redirection, so it is now written into the report between
  sta::redirect_file_append_begin and sta::redirect_file_end.
