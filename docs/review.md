# PLEAT review table

One row for each finding of the plan's design review (`../shared/design-review.md`, F1 to F11), and one for each case
of the second review (issue 4). Each names the test or run that must show it closed, where it lives, the figure it
gave (with the run: bench, corner) and its status. "Later" names the part of the work that carries it.

## Findings F1 to F11

REVIEW_ROWS

## Second review of the plan (issue 4)

Read against the plan and the specification, and run where a block exists. Each case is entered here only as far as
it held for the plan.

REVIEW2_ROWS
