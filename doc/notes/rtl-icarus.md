# Icarus traps met in the RTL benches

- `$countones` of an expression such as `gray ^ gray_last` returned 6 for a one-bit difference in Icarus 13.0. The count is correct on a plain variable, so the benches copy the expression into a variable first.
- A declaration initializer (`logic rst_n = 1'b0`) raises no event, so flops with an asynchronous reset on `negedge rst_n` kept x until a clock edge arrived, and the Gray counter, which only sees `div`, stayed unknown. The benches now drive `rst_n` high and then low at the start.
- Icarus warns that it cannot narrow the sensitivity of `always_comb` blocks that read part of a vector. The RTL uses continuous assignments for such logic, so it compiles with `-Wall` and no warning.
- A task started by `fork ... join_none` inside a loop took its argument when the new process first ran, after the loop had moved on, so every divider edge of a reference period landed at the time of the last one. The sequencer bench schedules its divider edges with delayed nonblocking assignments instead.
- Icarus 13 does not support `inside` expressions. The RTL compares state codes with ranges and explicit equalities.
- In the benches, `16 * m - r` with a signed `m` and an unsigned `r` is evaluated unsigned, so a negative `m` was zero-extended. The models cast both to `int` first.
