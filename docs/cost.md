# Where CI's time goes: the cost ledger (`haburst.cost`)

CI must rebuild and re-check the mission's whole library within 60 minutes on 2 cores
(issue 16). The ledger measures every build step and every test of a run, and the report
projects that run to the mission's library from the measured costs and each step's stated
growth law.

```sh
make test                         # its last step writes reports/ci_cost.md and .json
make cost                         # the same report from the run that ended last
python3 -m haburst.cost report --run RUN [--dir build/cost] [--out F.md] [--json F.json]
python3 -m haburst.cost run STEP -- CMD ...   # what each Makefile recipe runs
python3 -m pytest -q tests/test_cost.py       # synthetic ledgers, in seconds
```

## How the ledger is made

Everything goes under `build/cost/` (`HB_COST_DIR` moves it), as JSON lines appended with
one `write(2)` on an `O_APPEND` file, so processes that append at once never mix lines.

- **The run.** `make` sets `HB_RUN` (UTC time and make's pid) and `HB_GOAL` (the goals on
  its command line, `all` when none) once per invocation and exports them; `.ci/run` sets
  both (`ci-...`, `test`) before `make test`. Every line carries the run's id, so lines of
  other runs in the same file are never mixed in.
- **Build steps** (`ledger.jsonl`, `kind: step`). Every Makefile recipe of a build step
  runs as `$(COST) STEP -- CMD`, i.e. `python3 -m haburst.cost run STEP -- CMD`. The
  wrapper starts CMD, reaps it with `os.wait4` and records the wall seconds and the
  core-seconds: user + system CPU of CMD and of every descendant that was waited for (a
  ProcessPool worker is reaped when its pool closes; every ngspice, KLayout, Magic run is
  reaped by its parent). It records the exit status (and passes it on), the commit
  (`git rev-parse --short HEAD`), whether `git status --porcelain` showed a dirty tree,
  `nproc`, `len(os.sched_getaffinity(0))` and `os.cpu_count()`. A step of two commands
  (`abut`) has two lines, summed. `make test`'s steps: `setup` (only when its stamp is
  stale), `cells`, `lib`, `verilog`, `damaged`, `rowviews`, `pytest`; `make` adds `drc`,
  `abut`, `lvs`, `xor`, `lefcheck`, `sim`, `dc`, `em`, `xcheck`, `bench`, `rows`,
  `sweep`, `flow`.
- **Tests** (`kind: test`, `tests/conftest.py`). Around each test's set-up, call and
  tear-down the hook reads the pytest process's own CPU and that of the children it has
  reaped (`getrusage(RUSAGE_SELF)` + `getrusage(RUSAGE_CHILDREN)`) and the wall clock, and
  writes one line: the test's id, its file (the group), its outcome. A module fixture is
  paid by the first test that uses it. `kind: session` lists the collected files and the
  number of tests; `kind: session_end` says the session finished. While a test runs,
  `HB_COST_STEP` holds its id, so per-job lines name the test they ran in.
- **Jobs** (`jobs.jsonl`, `kind: job`). The steps that run per cell and corner write one
  line per job: `haburst.cost.record_job(step, cell, corner, job, cpu_s, wall_s)`, with
  the enclosing build step or test (`HB_COST_STEP`) as `within`. Two helpers measure:
  `with cost.job(step, cell, corner, job): ...` records the thread's own CPU plus its
  subprocesses' (alone in its process, e.g. in a ProcessPool worker: the
  `RUSAGE_CHILDREN` difference; jobs overlapping in one process, e.g. threads: only the
  subprocesses run through `cost.run`, and a job that reaped another child fails), and
  `cost.run(...)`, a `subprocess.run` that reaps its child with `os.wait4` and returns its
  own `cpu_s` and `wall_s`. The job names: `charlib` (the characterizer), `xcheck`, `dc`,
  `sweep` (the bridge bench, cell = the row).

## What makes the report fail

One line on stderr (`cost: error: ...`), exit 1, and no report written, when:

- the ledger is missing or empty, or a line is not JSON, is of no known kind, lacks a
  field of its kind, or has a wall or core figure that is not a finite number >= 0
  (named by file and line);
- the run has no line, or lacks a step that `make GOAL` runs (read from `make -n GOAL` in
  the same tree: every `-m haburst.cost run STEP --` it prints);
- pytest ran but its session line or its end is missing, a collected file has no test
  line, or fewer tests were recorded than collected;
- `lib`, `xcheck`, `dc` or `sweep` ran as a build step and wrote no job line inside it,
  or its job lines add up to more core-seconds than the step (counted twice);
- a step or a test file has no growth law (`STEP_LAWS`, `TEST_LAWS`; `tests/test_cost.py`
  checks every Makefile step and every `tests/test_*.py` beforehand), or no commit was
  recorded.

`make test` runs the report after pytest whatever the tests' verdict, and fails when the
report fails.

## Growth laws

Today's counts are read from the tree (`haburst.cost.tree_scale`): n cells
(`haburst.cells.CELLS`), s switch cells, k Liberty corners (`tech.CORNERS`), R kit row
cells (the `sg13g2_stdcell` LEF macros one row high, as `haburst.abut` takes them), u row
units (`haburst.cells.rows.ROWS`), q sweep corners (`bridge.DEFAULT_CORNERS`), b = 1
block. The mission's (`haburst.cost.MISSION`, issue 16): N = 25 cells (3 pre-drivers, 12
switch cells, the register bit, the break-before-make pair, the replica leg, 6 tie,
enable and spare cells), S = 13 (the 12 switch cells and the replica leg), K = 7 corners
(the kit's six and typ 125 C), U = 3 (the switch row, and the slice taken as two switch
rows: it holds the row's switches and their drivers), Q = 7, B = 2 (hb_block and the
calibration controller block); R stays.

| step | law | factor | why |
| --- | --- | --- | --- |
| setup | fixed | 1 | two pinned pip packages |
| cells, drc, lvs, lefcheck, verilog | cells | N/n | each cell built, checked or modelled once |
| xor | cells | N/n | each cell against the R kit cells (R fixed) |
| sim | cells | N/n | two fixed corners (typ, slow) per cell |
| damaged | cells | N/n | the damage kinds per cell held fixed (the two LVS kinds of item 5 would add 2/5 per cell) |
| dc, em | switch | S/s | only the switch cells; dc at three fixed corners |
| lib, xcheck | cells x corners | N K / n k | one job (or bench) per cell and corner |
| bench | corners | K/k | the pre-drivers' three kit peers, the same in the mission |
| abut | abutment array | (N R + N(N+1)) / (n R + n(n+1)) | each cell beside each kit row cell (n R), each pair of haburst cells, itself included, in a row placed twice (n(n+1)): the array's area |
| rowviews, rows | rows | U/u | each row built, extracted, signed off once |
| sweep | rows x sweep corners | U Q / u q | the bench on each extracted row at each corner |
| flow | block | B N / b n | ORFS per block, its instances grow with the cells; ORFS's fixed part (floorplan, PDN) makes this an upper bound |
| pytest's own part | fixed | 1 | the pytest step's core-seconds and wall less its tests': imports, collection |

Tests take their law by id (`TEST_LAWS`, first prefix that matches): the abutment DRC
test the abutment law, the block flow test the block law, the sweep tests of
`test_row.py` rows x sweep corners, `test_dc_after_extraction` switch, the leakage bench
tests corners; `test_cells.py`, `test_verilog.py`, `test_celllist.py` and the arc
re-simulation in `test_consistency.py` cells; `test_liberty.py`, `test_xcheck.py` and the
Liberty comparison cells x corners; `test_row.py` rows; `test_bridge.py`, `test_flow.py`'s
parsers, `test_nokit.py`, `test_gaps.py`, `test_cost.py` fixed. Where a file's tests are
mostly per cell but some are fixed, the file's law is taken for all: an over-estimate.

## The projection

For each build step and each test (the pytest step is replaced by its tests and its own
part), with its measured wall seconds W and core-seconds C and its growth factor g:

    projected seconds on 2 cores = g x max(W, C / 2)

C / 2 is the step's work spread over 2 cores; W is how fast it actually ran here, so a
serial step (C <= W, e.g. Magic, one ORFS stage) gets no division, and a step that used
more cores here than CI has is slowed to 2. The factor assumes the step keeps its
parallelism as it grows. Tests run one after another (no pytest-xdist), each projected
on its own, then summed by file and law. The projection is the sum of all items, in
minutes. Core-seconds depend on the machine's speed: the run that writes the report is
the machine it describes (its cores are named in the report).

Verdict: over when the projection exceeds 60 minutes (`cost.LIMIT_MIN`, issue 16;
60.01 is over, 59.99 within, 60.00 within). The dominant steps are the fewest items,
largest first, that make up at least half of the projection. The verdict goes to
`reports/ci_cost.json` for `haburst.gaps` (`docs/gaps.md`), one object with the keys
`projection_min` (minutes on 2 cores), `limit_min` (60), `over` (true or false), `cores`
(2), `dominant` (a list of `{"step", "law", "minutes"}`, largest first), and the run's
`run`, `goal`, `commit` and `dirty`. Only a run of `make test` (CI's
command) writes `reports/ci_cost.md` and `.json`; the report of any other run goes to
`build/cost/cost.md` and says that its projection covers its steps only.

The report also gives the characterizer's core-seconds per cell and corner (from its job
lines) beside issue 16's figure for 6aaea3b (167, measured there with
`taskset -c 0,1 bash .ci/run` on a clean clone) and a sixth of it, and the five longest
jobs of each per-cell-and-corner step.

## Figures

From the CI run of 552347f on a clean clone with an empty HOME on 2 pinned cores
(2026-12-18, `reports/ci_cost.md` and `reports/ci_cost.json`, committed): `make test`
1536 s, of which the characterizer 391 s (780 core-s, 21.6 per cell and corner over 9
cells and 4 corners) and pytest 1121 s (1796 core-s; the independent bench 554, the
abutment array's DRC and the cells' sign-off most of the rest). Projection to the
mission's library: 104.3 min on 2 cores, over the 60 min limit; the characterizer (31.7
min) and the independent bench (23.1 min) make half of it. Both grow as cells x corners.
