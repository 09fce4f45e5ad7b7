# Sizing cost

This report compares the number of ngspice runs and the wall time that the sizing engine takes to size the 8 ns element at tt with those of a plain bisection on the transient delay bench. It is a benchmark, not a timed test, and nothing in CI depends on it.

## How it was run

Both runs were made back to back on 2026-12-22 in one clone of commit e22df0d, pinned to the same two cores (`taskset -c 4,5`), with `KOMDELAY_JOBS=2`. The machine was shared at the time with a CI run and a circuit study, each pinned to two other cores.

- Engine: `bin/komdelay-sizer size --delay 8n`, started from the hand sizes (ICTRL 19 µA, M1 W 4 µm, node capacitor W 5.2 µm, mirror W 6 µm L 2 µm) with the committed wiring and layout offset. It sizes ICTRL, M1, the node capacitor and the mirror, and it runs up to three decks at a time.
- Bisection: `tclsh studies/bisection.tcl`, run right after on the sizes that the engine had just written. It halves the engine's ICTRL range (1 to 60 µA) on a log scale, one delay bench at tt per step, until the mean of the rising and falling delays lies within 0.1 ns of the engine's target less the layout offset (6.805 ns). It sizes nothing but ICTRL.

Runs are counted as ngspice decks written under `build/`.

## Result

| Method | ngspice runs | Wall time | Delay reached at tt | ICTRL |
|---|---|---|---|---|
| Engine, three rounds from the hand sizes | 68 | 223.5 s | 8.061 ns | 20.470 µA |
| Bisection on the delay bench | 7 | 115.7 s | 7.955 ns | 20.880 µA |

The engine took 9.7 times as many ngspice runs and 1.9 times the wall time of the bisection. Most of the engine's runs are short operating-point and AC decks of `extract` (48 of the 68), and it runs them three at a time, so its time ratio is far smaller than its run ratio. The bisection's seven transients ran one at a time and took about 16.5 s each on the shared machine.

The two do not do the same work. The bisection only finds the current for sizes that are already known, here the engine's own result. The engine sizes M1 for mismatch and regeneration, the node capacitor for C1 and the mirror for its current ratio, copy accuracy and drain charge, and it fits δt and checks t'd at three corners in every round. When the sizes have already landed, `make` (extract at tt and one engine round) took 24 runs in 38.0 s on the same two cores earlier that day, but that run was not made back to back with a bisection.
