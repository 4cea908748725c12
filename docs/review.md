# Review table

The project's review of the plan: every finding of the plan's design review (R1–R12) and every case of the
second review of the plan (S1–S5), each with the run or test that shows it closed at this step, or open with
its reason. "Open" items stand in signoff/pending where a row or a part carries them. Runs named here are
`signoff sim signoff/mdll.toml BENCH --corner CORNER` unless another command is given; their figures are
schematic (ngspice on the hand-written netlists).

## The plan's design review (R1–R12)

| id | finding (short) | state at step 1 | run or test that shows it |
|---|---|---|---|
__R_ROWS__

## Second review of the plan (cases S1–S5)

Found by reading the plan and the specification; each was checked here with the shortest run or reading that
shows it.

| id | case (short) | verdict | run, test or where it stands |
|---|---|---|---|
__S_ROWS__
