# dvalid held high through power-down

## What failed

The logic bench's sleep case stops the clock just after a rising edge that sets `dvalid`, then raises `pd`. On the first cut of the logic `dvalid` was still high 1 ns after `pd` rose and stayed high for the whole sleep, which two checks of the bench counted as failures (`make logic-bench` against the earlier `rtl/flowcal_logic.sv`).

## Cause

`dvalid` was a register cleared only by `rst_n` and by the next clock edge. The sleep flag forces the control word idle at once, but it did not reach `dvalid`, so with the clock stopped the flag of the last conversion was held for as long as the clock stayed off.

## Fix

The register is now `dvalid_held`, and the output is `dvalid_held` gated by the sleep flag, in the same way that the word is held idle. `dvalid` falls as soon as `pd` (or reset) sets the flag, without a clock. No new `dvalid` can appear on wake, because the first clock edge clears `dvalid_held` before the flag is released two edges later. With the change both checks pass.
