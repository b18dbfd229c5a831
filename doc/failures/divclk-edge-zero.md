# DIVCLK rising on edge 0

## Cause

A counter whose load state lies on its own cycle cannot keep DIVCLK low for the first N crossings and still give about half duty after that. DIVCLK would therefore also rise on edge 0. This was found on paper, not in a run.

## Fix

An arming latch was added to the divider. SYNC resets it, and it is set the first time Q2 is high and Q1 low (after edge K). Until then it holds the last flop cleared.
