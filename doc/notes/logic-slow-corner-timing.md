# ensclk_ctrl does not close at the slow corner

## Failure

ensclk_ctrl was synthesised alone with Yosys 0.69 (`read_slang -D SYNTHESIS` of every file in `rtl/`, `synth -flatten`, `dfflibmap` and `abc -D 9400` on sky130_fd_sc_hd__ss_100C_1v60, the kit clock gate read as a black box) and timed in OpenSTA with a 10 ns clock on `clk`, 0.25 ns of uncertainty, a late derate of 1.05 and ideal clocks. The worst setup slack was −57.5 ns and the total −17,090 ns, over 889 endpoints of 1,121 flops. The worst path runs from the sequencer's scratch register through about 100 cells into its divider's remainder. The worst endpoints by register:

| Register | Endpoints | Worst slack |
|---|---|---|
| sequencer divider remainder and low word | 66 | −57.5 ns |
| sequencer scratch | 121 | −56.2 ns |
| sequencer product | 51 | −40.9 ns |
| loop filter fine code and its residue | 72 | −38.5 ns |
| sequencer law words | 163 | −25.7 ns |
| loop filter integrator | 23 | −24.5 ns |
| LMS g and d | 28 | −5.1 ns |
| accumulator phase | 15 | −6.1 ns |

## Cause

Not yet found in full. The sequencer does its law arithmetic (divider, product, sums) one wide step a cycle, and this synthesis maps each `+` to a ripple chain. The logic bench times only the cone out of the tracking window (21 to 22 kit cells), which does not reach these paths.

## Fix

None yet. The flow bench, which would judge setup slack at the slow and fast corners, is not built, and its rows stand in `signoff/pending` with this timing.
