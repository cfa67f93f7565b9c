"""The bridge bench (haburst.bridge): its judgement on synthetic amplitudes, its decks and
its report; one short ngspice check that `option temp=` in a loop takes effect."""
from __future__ import annotations

import json

import pytest

from haburst import bridge as b

N = 16                      # codes 1..16, amplitudes A(0..16)
LADDER = 6.0                # mV: a 3 % step of 200 mV; A(8) = 200 mV exactly


def amps(a0: float = 152.0, steps=None) -> list[float]:
    steps = [LADDER] * N if steps is None else steps
    out = [a0]
    for s in steps:
        out.append(out[-1] + s)
    return out


def with_step(k: int, pct: float) -> list[float]:
    """The ladder with step k (1..16) set to pct % of 200 mV."""
    s = [LADDER] * N
    s[k - 1] = pct * b.TARGET_MV / 100.0
    return amps(steps=s)


def test_ladder_passes():
    a = amps()
    assert b.best_code(a) == (8, 0.0)
    assert b.judge(a) == []


# code 3 sits below 200 mV, code 13 above
@pytest.mark.parametrize("k", [3, 13])
def test_step_over_the_limit_fails_naming_its_code(k):
    a = with_step(k, 4.01)
    assert a[k] < b.TARGET_MV if k == 3 else a[k] > b.TARGET_MV
    e = b.judge(a)
    assert len(e) == 1 and e[0].startswith(f"code {k}:") and "4.01 %" in e[0], e


@pytest.mark.parametrize("k", [3, 13])
def test_step_under_the_limit_passes(k):
    assert b.judge(with_step(k, 3.99)) == []


@pytest.mark.parametrize("k", [3, 13])
def test_falling_step_fails_naming_its_code(k):
    e = b.judge(with_step(k, -0.01))
    assert len(e) == 1 and e[0].startswith(f"code {k}:") and "-0.01 %" in e[0], e


@pytest.mark.parametrize("k", [3, 13])
def test_small_rising_step_passes(k):
    assert b.judge(with_step(k, 0.01)) == []


@pytest.mark.parametrize("k", [3, 13])
def test_flat_step_fails(k):
    e = b.judge(with_step(k, 0.0))
    assert len(e) == 1 and e[0].startswith(f"code {k}:") and "does not rise" in e[0], e


def above(err_pct):
    """Every code above the target, the nearest (code 0) err_pct % above it."""
    return amps(a0=b.TARGET_MV * (1 + err_pct / 100.0))


def below(err_pct):
    """Every code below the target, the nearest (code 16) err_pct % below it."""
    return amps(a0=b.TARGET_MV * (1 - err_pct / 100.0) - N * LADDER)


def test_best_code_too_far_above_fails():
    e = b.judge(above(2.01))
    assert len(e) == 1 and e[0].startswith("best code 0:") and "+2.01 %" in e[0], e


def test_best_code_too_far_below_fails():
    e = b.judge(below(2.01))
    assert len(e) == 1 and e[0].startswith(f"best code {N}:") and "-2.01 %" in e[0], e


def test_best_code_within_limit_passes_both_sides():
    assert b.judge(above(1.99)) == []
    assert b.judge(below(1.99)) == []
    assert b.best_code(below(1.99))[0] == N


def test_zdiff_recovers_a_thevenin_source():
    voc, z = 0.4, 90.0
    a1, a2 = voc * 100 / (100 + z), voc * 110 / (110 + z)
    assert b.zdiff(a1, a2) == pytest.approx(z, rel=1e-12)


def test_pause_judgement():
    ok = dict(outp_minus_vs_v=-2e-7, outn_minus_vs_v=-2e-7, i_r_a=-1e-18)
    assert b.judge_pause(ok) == []
    assert len(b.judge_pause(dict(ok, outn_minus_vs_v=1.5e-3))) == 1
    assert len(b.judge_pause(dict(ok, i_r_a=-2e-12))) == 1


# ---- the stimulus --------------------------------------------------------------
def test_manchester_samples():
    n = N + 1
    s = b.sample_times(n)
    assert len(s) == n * 2 * len(b.MEAS_BITS)
    for k in range(n):
        st = [x[2] for x in s if x[0] == k]
        assert st.count("p") == st.count("n") == len(b.MEAS_BITS)
    # every sample 0.1 ns before its chip's end, inside its own code's window
    w = b.window_chips() * b.CHIP_NS
    for k, i, _, t in s:
        assert t == pytest.approx((i + 1) * b.CHIP_NS - b.SAMPLE_BEFORE_NS)
        assert k * w + 2 * len(b.SETTLE_BITS) * b.CHIP_NS < t < (k + 1) * w


def test_gate_waveforms_are_complementary():
    chips = b.manchester(2)
    e = {"rise": 0.25, "fall": 0.2}
    for net, other in (("G1", "G2"), ("D2", "D1")):
        p, q = b.gate_pwl(net, chips, 1.2, e), b.gate_pwl(other, chips, 1.2, e)
        assert [t for t, _ in p] == sorted(t for t, _ in p)
        assert p[0][1] == 1.2 - q[0][1]
        # each ramp starts at a chip edge and lasts its edge's full-swing time
        for (t0, v0), (t1, v1) in zip(p[1:-1:2], p[2:-1:2]):
            assert t0 == pytest.approx(round(t0)) and v0 != v1
            assert t1 - t0 == pytest.approx(e["rise" if v1 > v0 else "fall"])


# ---- netlists and decks ------------------------------------------------------------
def test_schematic_netlist_is_flat_xform():
    net = b.schematic_netlist()
    text = net.read_text()
    assert not any(ln.split()[:1] == [".INCLUDE"] for ln in text.upper().splitlines())
    assert not any(ln[:1] in "Mm" for ln in text.splitlines())
    from haburst.charlib import subckt_ports
    assert subckt_ports(net, b.row_name()) == b.row_pins()


def test_instance_follows_the_netlists_port_order(tmp_path):
    pins = b.row_pins()
    row = b.row_name()
    shuffled = list(reversed(pins))
    fake = tmp_path / "x.spice"
    fake.write_text(f".subckt {row.upper()} {' '.join(p.lower() for p in shuffled)}\n.ends\n")
    deck = b.deck_pause(fake, row, "tt25", pins)
    inst = next(ln for ln in deck.splitlines() if ln.startswith("xdut "))
    assert inst.split()[1:-1] == ["n_" + p.lower() for p in shuffled]
    # no source on the gate nets in a pause
    for n in b.DATA_NETS:
        assert not any(ln.startswith(f"v{n.lower()} ") for ln in deck.splitlines())
    bad = tmp_path / "bad.spice"
    bad.write_text(f".subckt {row} {' '.join(pins[:-1])} EXTRA\n.ends\n")
    with pytest.raises(SystemExit):
        b.deck_dc(bad, row, "tt25", pins)


def test_gate_loads_sum_the_instances():
    ld = b.gate_loads("tt25")
    # the upper gates drive far more than the lower data nets; both sides alike
    assert ld["G1"]["rise"] > ld["D1"]["rise"] > 0
    assert ld["G1"]["rise"] == pytest.approx(ld["G2"]["rise"], rel=1e-3)
    assert ld["D1"]["fall"] == pytest.approx(ld["D2"]["fall"], rel=1e-2)


def test_cli_errors(capsys, tmp_path):
    assert b.main(["--corners", "tt27"]) == 2
    assert "unknown corner 'tt27'" in capsys.readouterr().err
    assert b.main(["--netlist", str(tmp_path / "none.spice")]) == 2
    assert "no such netlist" in capsys.readouterr().err


# ---- the report ----------------------------------------------------------------
def _results():
    a = amps()
    dc = {"p": {"amp_mv": a, "i_vs_ma": [x / 100 for x in a], "i_r_ma": a},
          "n": {"amp_mv": a, "i_vs_ma": [x / 100 for x in a], "i_r_ma": a}, "wall_s": 0.5}
    edge = {n: {"rise_tr": 0.15, "fall_tr": 0.11} for n in b.DATA_NETS}
    tran = {"pos_mv": a, "neg_mv": [-x for x in a], "edges": edge, "wall_s": 12.0}
    pause = {"outp_minus_vs_v": -8.6e-9, "outn_minus_vs_v": -8.6e-9, "i_r_a": 0.0,
             "i_vs_a": 4.58e-10, "i_vdd_a": 3.89e-10,
             "gates_v": {"G1": 1.2, "G2": 1.2, "D1": 1e-8, "D2": 1e-8}, "wall_s": 0.2}
    drift = {"code": 8, "temps_c": [0.0, 80.0], "amp_mv": [204.0, 193.4],
             "zdiff_ohm": [112.4, 126.2], "r_static_ohm": [96.1, 106.8],
             "amp_drift_0_80_pct": -5.2, "amp_drift_m40_125_pct": -9.96,
             "z_drift_0_80_pct": 12.3, "z_drift_m40_125_pct": 25.1, "wall_s": 0.3}
    r = {"netlist": "/x/row.sch.spice", "subckt": b.row_name(), "dc": {"tt25": dc},
         "tran": {"tt25": tran}, "pause": {"tt25": pause}, "drift": drift}
    r["failures"] = b.failures(r)
    return r


def test_report_is_deterministic(tmp_path):
    r = _results()
    assert r["failures"] == []
    p1 = b.write_report(r, tmp_path / "a.md").read_text()
    p2 = b.write_report(r, tmp_path / "b.md").read_text()
    assert p1 == p2
    assert "0.35 um design: 5 %" in p1
    assert "| 8 | 200.0 | 3.00 | 200.0 | 3.00 | 5.00 |" in p1
    assert "| tt25 | p | 152.0 | 248.0 | 3.00 | 3.00 | 8 | 200.0 | +0.00 |" in p1
    assert "458 pA" in p1 and "0 A" in p1


# ---- ngspice: the temperature loop ----------------------------------------------
def test_option_temp_takes_effect():
    """The drift run's figures at 25 and 125 C equal separate DC runs at tt25 / tt125."""
    net = b.schematic_netlist()
    row, pins = b.row_name(), b.row_pins()
    code = 7
    dr = b.run_drift(net, row, pins, code, reuse=True)
    for corner, temp in (("tt25", 25.0), ("tt125", 125.0)):
        dc = b.run_dc(net, row, corner, pins, reuse=True)
        got = dr["amp_mv"][dr["temps_c"].index(temp)]
        assert got == pytest.approx(dc["p"]["amp_mv"][code], abs=0.01)
    assert dr["amp_mv"][0] != pytest.approx(dr["amp_mv"][-1], abs=1.0)


def test_failures_and_exit_status(monkeypatch, capsys):
    """A failing corner makes the CLI print each failure on one line and exit 1."""
    r = _results()
    r["dc"]["ss125"] = {d: dict(r["dc"]["tt25"][d], amp_mv=with_step(5, 4.01))
                        for d in ("p", "n")}
    r["dc"]["ss125"]["wall_s"] = 0.5
    r["pause"]["ss125"] = dict(r["pause"]["tt25"], i_r_a=-3e-12)
    r["failures"] = b.failures(r)
    assert r["failures"] == ["dc ss125 p: code 5: step 4.01 % of 200 mV exceeds 4 %",
                             "dc ss125 n: code 5: step 4.01 % of 200 mV exceeds 4 %",
                             "pause ss125: current through 100 ohm -3e-12 A is not below "
                             "1e-12 A"]
    monkeypatch.setattr(b, "run", lambda *a, **k: r)
    assert b.main(["--what", "dc", "pause"]) == 1
    out = capsys.readouterr().out
    assert [ln for ln in out.splitlines() if ln.startswith("FAIL")] == \
        [f"FAIL {e}" for e in r["failures"]]


# ---- numerics: the method's decks and the reference's ---------------------------------
def test_decks_carry_their_numerics(tmp_path):
    """The method: KLU for dc, tran and drift, ngspice's default solver for the pause,
    the transient's maximum step TRAN_TMAX_NS; the reference: the same decks at REF_*
    (a step 4x finer than the 50 ps the bench forced before, finer than the method's),
    never KLU."""
    pins, row = b.row_pins(), b.row_name()
    fake = tmp_path / "x.spice"
    fake.write_text(f".subckt {row} {' '.join(pins)}\n.ends\n")
    e = {n: {"rise": 0.25, "fall": 0.2} for n in b.DATA_NETS}
    for ref in (False, True):
        decks = {"dc": b.deck_dc(fake, row, "tt25", pins, ref),
                 "tran": b.deck_tran(fake, row, "tt25", pins, e, ref),
                 "pause": b.deck_pause(fake, row, "tt25", pins, ref),
                 "drift": b.deck_drift(fake, row, pins, 7, reference=ref)}
        for job, d in decks.items():
            lines = d.splitlines()
            assert "set num_threads=1" in lines, job
            opts = (b.REF_TRAN_OPTS if job == "tran" else b.REF_OP_OPTS) if ref else \
                (b.TRAN_OPTS if job == "tran" else b.OP_OPTS)
            assert f"option {opts}" in lines, (job, ref)
            assert ("option klu" in lines) == (job in b.KLU_JOBS and not ref), (job, ref)
        step = b.REF_TRAN_TMAX_NS if ref else b.TRAN_TMAX_NS
        tran = next(ln for ln in decks["tran"].splitlines() if ln.startswith("tran "))
        tstop = len(b.manchester(len(b.code_pins(pins)) + 1)) * b.CHIP_NS
        assert tran == f"tran {step:g}n {tstop:g}n 0 {step:g}n"
    assert b.REF_TRAN_TMAX_NS * 4 == pytest.approx(b.FORCED_STEP_BEFORE_NS)
    assert b.REF_TRAN_TMAX_NS < b.TRAN_TMAX_NS
    assert "klu" not in b.KLU_JOBS and "pause" not in b.KLU_JOBS


# ---- the accuracy reference: its comparison bites -----------------------------------
def _method_and_reference():
    r = _results()
    m = dict(r, numerics="method")
    ref = json.loads(json.dumps(dict(r, numerics="reference")))
    return json.loads(json.dumps(m)), ref


def _set(d: dict, path: str, value):
    keys = path.split("/")
    for k in keys[:-1]:
        d = d[k]
    last = keys[-1]
    if "[" in last:
        k, i = last[:-1].split("[")
        d[k][int(i)] = value
    else:
        d[last] = value


def _get(d: dict, path: str):
    for k in path.split("/"):
        if "[" in k:
            k, i = k[:-1].split("[")
            d = d[k][int(i)]
        else:
            d = d[k]
    return d


def test_accuracy_identical_runs_pass():
    m, ref = _method_and_reference()
    figs, errs = b.accuracy(m, ref)
    assert errs == [] and len(figs) > 100
    assert "every one within its tolerance" in "\n".join(b.accuracy_table(figs, errs))


# (path of a figure, its tolerance's key): one of each kind of tolerance
FIGURES = [("dc/tt25/p/amp_mv[3]", "amp_mv"), ("dc/tt25/n/i_vs_ma[5]", "i_vs_ma"),
           ("tran/tt25/pos_mv[16]", "pos_mv"), ("tran/tt25/neg_mv[0]", "neg_mv"),
           ("pause/tt25/i_vs_a", "i_vs_a"), ("pause/tt25/outp_minus_vs_v", "outp_minus_vs_v"),
           ("pause/tt25/gates_v/G1", "gates_v"), ("drift/zdiff_ohm[1]", "zdiff_ohm"),
           ("drift/amp_drift_0_80_pct", "amp_drift_0_80_pct"),
           ("drift/r_static_ohm[0]", "r_static_ohm")]


@pytest.mark.parametrize("path,name", FIGURES)
@pytest.mark.parametrize("factor,ok", [(1.01, False), (0.99, True)])
def test_accuracy_figure_at_its_tolerance(path, name, factor, ok):
    """A figure 1.01x its stated tolerance away from the reference fails, naming it;
    0.99x passes (each side of the reference)."""
    for sign in (1, -1):
        m, ref = _method_and_reference()
        r = _get(ref, path)
        tol = max(b.TOLERANCE[name][0], b.TOLERANCE[name][1] * abs(r))
        _set(m, path, r + sign * factor * tol)
        _, errs = b.accuracy(m, ref)
        assert (errs == []) == ok, (path, sign, errs)
        if not ok:
            assert len(errs) == 1 and errs[0].startswith(path + ":"), errs


def test_accuracy_small_pause_current_at_its_floor():
    """Below 1 pA the pause current's tolerance is 10 fA (its round-off floor): 10.1 fA
    off fails, 9.9 fA passes, whatever 1 % of it is."""
    for off, ok in ((1.01e-14, False), (0.99e-14, True)):
        m, ref = _method_and_reference()
        ref["pause"]["tt25"]["i_r_a"] = 8.4e-14
        m["pause"]["tt25"]["i_r_a"] = 8.4e-14 + off
        assert (b.accuracy(m, ref)[1] == []) == ok


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "short", "extra",
                                    "untolerated", "verdict", "edges", "numerics"])
def test_accuracy_missing_or_garbled_fails(damage):
    m, ref = _method_and_reference()
    if damage == "missing":
        del m["pause"]["tt25"]["i_r_a"]
    elif damage == "garbled":
        m["tran"]["tt25"]["pos_mv"][2] = "153.2 mV"
    elif damage == "nan":
        m["drift"]["zdiff_ohm"][0] = float("nan")
    elif damage == "short":
        m["dc"]["tt25"]["p"]["amp_mv"] = m["dc"]["tt25"]["p"]["amp_mv"][:-1]
    elif damage == "extra":
        m["tran"]["ss125"] = m["tran"]["tt25"]
    elif damage == "untolerated":
        m["pause"]["tt25"]["i_new_a"] = ref["pause"]["tt25"]["i_new_a"] = 1e-9
    elif damage == "verdict":
        m["failures"] = ["pause tt25: current through 100 ohm -5.07e-12 A is not below 1e-12 A"]
    elif damage == "edges":
        m["tran"]["tt25"]["edges"]["G1"]["rise_tr"] = 0.16
    elif damage == "numerics":
        m = ref                       # the reference against itself
    figs, errs = b.accuracy(m, ref)
    assert errs, damage


def test_accuracy_verdicts_ignore_the_numbers():
    """The verdicts must agree on which figures fail (corner, direction, code), in any
    order, not on the measured numbers (those are compared as figures)."""
    m, ref = _method_and_reference()
    fail = ["pause tt25: current through 100 ohm -5.07e-12 A is not below 1e-12 A",
            "dc ss-40 p: code 5: step 4.01 % of 200 mV exceeds 4 %"]
    m["failures"] = fail
    ref["failures"] = [fail[1].replace("4.01", "4.02"), fail[0].replace("5.07", "5.0715")]
    assert b.accuracy(m, ref)[1] == []
    ref["failures"] = [fail[0], fail[1].replace("code 5", "code 6")]
    assert b.accuracy(m, ref)[1]
    ref["failures"] = [fail[0], fail[1].replace("ss-40", "ss125")]
    assert b.accuracy(m, ref)[1]


def test_cli_accuracy(monkeypatch, capsys, tmp_path):
    """--accuracy: exit 1 and one line per figure beyond its tolerance; an unreadable
    reference is a one-line error (exit 2)."""
    m, ref = _method_and_reference()
    assert b.main(["--accuracy", str(tmp_path / "none.json")]) == 2
    assert "no reference figures" in capsys.readouterr().err
    p = tmp_path / "ref.json"
    p.write_text(json.dumps(ref))
    monkeypatch.setattr(b, "run", lambda *a, **k: dict(m))
    assert b.main(["--accuracy", str(p), "--table", str(tmp_path / "t.md")]) == 0
    assert "every one within its tolerance" in (tmp_path / "t.md").read_text()
    bad = json.loads(json.dumps(m))
    bad["tran"]["tt25"]["pos_mv"][4] += 0.0101
    monkeypatch.setattr(b, "run", lambda *a, **k: bad)
    assert b.main(["--accuracy", str(p)]) == 1
    out = capsys.readouterr().out
    assert "tran/tt25/pos_mv[4]:" in out and "ACCURACY: 1 figures" in out


def test_reference_refuses_stepping(monkeypatch, tmp_path):
    """A reference run whose ngspice fell back to gmin or source stepping is refused;
    the method's run is read as before."""
    from haburst import spicerun
    out = "Note: Starting dynamic gmin stepping\nRES pause 1 2 3 4 5 6 7 8 9\n"
    monkeypatch.setattr(spicerun, "run", lambda *a, **k: spicerun.Result(
        out, "", 0, 0.0, 0.0, False, tmp_path))
    from haburst import bridge_run
    assert bridge_run.ngspice("deck", tmp_path, ("sweep", "r", "tt25", "pause"))[0]
    with pytest.raises(RuntimeError, match="stepping"):
        bridge_run.ngspice("deck", tmp_path, ("sweep", "r", "tt25", "pause"), reference=True)


# ---- the ngspice runner: a kept result reused, the cost ledger ---------------------
TINY = """* tiny
.include "{inc}"
v1 a 0 1.0
x1 a 0 div
.control
set num_threads=1
op
echo "RES $&v(x1.m)"
quit
.endc
.end
"""


def _tiny(tmp_path, r2="2k"):
    inc = tmp_path / "div.spice"
    inc.write_text(f".subckt div a b\nr1 a m 1k\nr2 m b {r2}\n.ends\n")
    return TINY.format(inc=inc)


def test_spicerun_reuses_the_same_run_only(tmp_path, monkeypatch):
    """A run with reuse=True reads the kept result of the same deck on the same included
    files (no ngspice start, no ledger line); another include's content, reuse=False or
    HB_SPICE_REUSE=0 runs ngspice again."""
    from haburst import cost, spicerun
    monkeypatch.delenv("HB_SPICE_REUSE", raising=False)
    lines = []
    monkeypatch.setattr(cost, "record_job", lambda *a: lines.append(a))
    d = tmp_path / "run"
    job = ("sweep", "tiny", "tt25", "dc")
    r1 = spicerun.run(_tiny(tmp_path), d, cost=job)
    assert not r1.reused and "RES 0.666667" in r1.stdout and len(lines) == 1
    assert lines[0][:4] == job and lines[0][4] > 0
    r2 = spicerun.run(_tiny(tmp_path), d, reuse=True, cost=job)
    assert r2.reused and r2.stdout == r1.stdout and len(lines) == 1
    r3 = spicerun.run(_tiny(tmp_path), d, reuse=False, cost=job)
    assert not r3.reused and len(lines) == 2
    r4 = spicerun.run(_tiny(tmp_path, "1k"), d, reuse=True, cost=job)   # the netlist changed
    assert not r4.reused and "RES 0.5" in r4.stdout
    monkeypatch.setenv("HB_SPICE_REUSE", "0")
    assert not spicerun.run(_tiny(tmp_path, "1k"), d, reuse=True).reused
    monkeypatch.delenv("HB_SPICE_REUSE")
    assert spicerun.run(_tiny(tmp_path, "1k"), d, reuse=True).reused
    (d / "stdout.txt").unlink()                       # a kept result without its output
    assert not spicerun.run(_tiny(tmp_path, "1k"), d, reuse=True).reused


def test_spicerun_ledger_failure_hides_nothing(tmp_path, monkeypatch, capsys):
    """A cost line that cannot be written is one line on stderr; the run's result (and
    a failing run's failure) stays the caller's to judge."""
    from haburst import cost, spicerun

    def broken(*a):
        raise cost.CostError("ledger full")
    monkeypatch.setattr(cost, "record_job", broken)
    r = spicerun.run(_tiny(tmp_path), tmp_path / "run", cost=("sweep", "tiny", "tt25", "dc"))
    assert "RES 0.666667" in r.stdout
    assert "cost line not written" in capsys.readouterr().err
    # a run that fails is returned as it failed (exit status, no RES line), and is not
    # kept: asked again with reuse, ngspice runs again
    deck = _tiny(tmp_path).replace(str(tmp_path / "div.spice"), str(tmp_path / "none.spice"))
    for _ in range(2):
        r = spicerun.run(deck, tmp_path / "bad", reuse=True, cost=("sweep", "tiny", "tt25", "dc"))
        assert r.returncode != 0 and "RES" not in r.stdout and not r.reused
        assert not (tmp_path / "bad" / spicerun.KEY).exists()
