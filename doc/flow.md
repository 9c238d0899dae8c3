## Sequencer through the stock flow

`flow/gelcol_logic.sv` joins `gelcol_sequencer` to a `gelcol_index_store` of flip-flops, sized as the sequencer sizes its entries. The product puts the store in the kit's SRAM macros or in the host's memory instead, and no SRAM is placed in this flow. The flow bench takes this block through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform `ihp-sg13g2`) from synthesis in Yosys's `read_slang` to the final report, then times the routed block in its own OpenROAD session and counts the routing violations. In the sign-off it runs once, at two rows by two columns, as the `flow` bench of `signoff/gelcol.toml`, whose three rows judge what it prints:

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | worst setup or recovery slack over the slow and fast corners, in ns |
| `hold_slack_ns` | worst hold or removal slack over the slow and fast corners, in ns |
| `violations` | `detailedroute__route__drc_errors` from the route step's metrics |

To run it as the sign-off does, use `signoff sim signoff/gelcol.toml flow`. To run it by hand, give it a scratch folder of your own:

```
SIGNOFF_DIR=build/flow16 tclsh flow/flow_bench.tcl -rows 16 -cols 16 -sample-ticks 1870 -row-spacing 440
```

| Option | Default | Function |
|---|---|---|
| `-rows`, `-cols` | 2, 2 | size of the slice (`ROWS`, `COLS`) |
| `-sample-ticks`, `-row-spacing` | 220, 110 | Ts and the row spacing in ticks (`SAMPLE_TICKS`, `ROW_SPACING`), which must pass the sequencer's schedule rules at that size |
| `-cores` | 1 | `NUM_CORES` of the flow and the timing session, at most 2 |

Every file of the run is written under `$SIGNOFF_DIR/flow`, which the bench empties first so that make never reuses a result from another size or source. `make.log` holds the flow's output, `timing.log` the path reports, and the flow's own `logs`, `reports` and `results` folders sit beside them. The bench exits non-zero when a step fails, when a result file is missing or empty, and when a timing report or the route metrics lack a figure or hold one that cannot be read. `tests/flow_report.test` checks that reading against a timing log and route metrics of the two-by-two run, and against garbled and missing ones.

### Flow settings

`flow/config.mk` holds the settings below. Every other setting is the platform's own.

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | `slow fast` | the flow repairs timing at both library corners, and otherwise only at the typical one |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 60%, 0.72 | see below |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.1 ns | margin for the 5% derate, which the flow does not apply |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, global routing capacity cut by 30% | the platform's tracks miss the cells' grid on half the layers |
| `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | empty | skips the IR drop analysis of the final report, which no figure reads |

`flow/constraint.sdc` sets a 50 ns clock on `clk` with 0.2 ns of uncertainty, input and output delays of 10 ns, `sg13g2_buf_2` driving every input and 10 fF on every output. `rst_n` is timed as a data input, so its recovery and removal checks count in the slack.

The bench asks make only for the final report and `6_final.sdc`, so the GDS is not streamed. The flow's own `make drc` and `make lvs` are not run, because its DRC deck holds only chip-level density and fill rules for a small block and its LVS target fails as installed. The block has no sign-off configuration of its own, so none of the sign-off's block checks (its own timing, DRC and LVS) judge it, and the three figures above are the only ones taken from the flow.

### Timing

`flow/timing.tcl` reads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty as two corners, `6_final.odb`, `6_final.sdc` and `6_final.spef`, propagates the clock and derates every delay by 5% (early 0.95, late 1.05). It reports the worst path of each path group, `clk` and `asynchronous`, for setup and hold at each corner, and the bench keeps the lowest of each kind.

Note that the flow extracts one SPEF at OpenRCX's single process corner, and the same parasitics are read at both library corners.

### Die size

The die follows from `CORE_UTILIZATION`, and both it and `PLACE_DENSITY` can be overridden from the environment. These runs tried four settings at two by two, one core each, with other work on the machine:

| Utilization, density | Die | Violations | Run time |
|---|---|---|---|
| 40%, 0.65 | 75,606 um2 | 0 | 623 s |
| 60%, 0.72 | 53,329 um2 | 0 | 677 s (671 core-seconds) |
| 70%, 0.80 | 46,829 um2 | 0 | 1,059 s (1,060 core-seconds) |
| 75%, 0.82 | | detailed placement failed after the clock tree (DPL-0036) | 66 s |

60% is kept. 70% gives a die 12% smaller, but its detailed route took 872 s of CPU against 512 s at 60%, and the bench's run time counts against CI's budget.

### Results

| Size | Ts, spacing (ticks) | Utilization | Cells after synthesis | Die | Setup slack | Hold slack | Violations | Run time |
|---|---|---|---|---|---|---|---|---|
| 2 x 2 | 220, 110 | 60% | 1,475 | 53,329 um2 | 37.188 ns | 0.072 ns | 0 | 660 s |
| 16 x 16 | 1870, 440 | 60% | 4,311 | 154,701 um2 | 37.260 ns | 0.067 ns | 0 | 2,133 s (2,130 core-seconds) |
| 16 x 16 | 1870, 440 | 40% | 4,311 | 224,534 um2 | 37.487 ns | 0.068 ns | 0 | 2,055 s (2,046 core-seconds) |

The two-by-two row is `signoff sim signoff/gelcol.toml flow` at commit fc14a67, on one core with other work on the machine. Its run took 660 s, so the bench adds about 660 core-seconds to CI. A hand run of the same settings gave the same three figures in 677 s, of which 671 were core-seconds.

The 16-by-16 rows are runs outside CI, on one core, of the command above. They were started at commit b173981, whose flow files differ from those of fc14a67 only in the utilization and density defaults (40% and 0.65) and their comments. The 60% row therefore set `CORE_UTILIZATION=60 PLACE_DENSITY=0.72` in the environment, which gives exactly the settings of fc14a67. The schedule places the 64 operations of a frame in slots of 110 ticks, rows 4 slots apart and Ts of 17 slots, and the sequencer then keeps 13 store entries of one 32-bit word.

At every size the worst setup path comes from `start` or `rst_n` through the 10 ns input delay, and the worst hold path is a register-to-register path at the fast corner, met by what remains of the flow's 0.1 ns hold margin after the derate.
