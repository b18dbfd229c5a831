# Bisection state lost between detector runs

## Cause

Vectors made with `let` in the ngspice control section belong to the current plot and disappear after each `reset` and `run`. The first detector bench kept its bisection state in such vectors, lost it after every run and printed garbage.

## Fix

The bench holds running values in control variables (`set x = "$&vector"`), which survive from one run to the next.
