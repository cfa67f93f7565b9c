"""The bridge bench's reports: the markdown of a run's figures, the committed figures
(reports/switch_row.json and .md) and the bench's decks as they run on the extracted row
(tests/cases/ROW_bench/), and the error table of a run against its accuracy reference.
"""
from __future__ import annotations

import json
from pathlib import Path

from haburst import tech
from haburst.bridge_bench import (BEST_MAX_PCT, CORNERS, DATA_NETS, DEFAULT_CORNERS,
                                  DRIFT_CORNER, PAUSE_EXTRA, REF_035_DRIFT_PCT, REF_035_PCT,
                                  STEP_MAX_PCT, TARGET_MV, VS, deck_dc, deck_drift,
                                  deck_pause, deck_tran, edges, row_name, row_pins)
from haburst.bridge_judge import (COMPARE_REL, TOLERANCE, accuracy_rows, best_code,
                                  committed_form, failures, steps_pct)

def _i(x: float) -> str:
    """3 significant digits with a unit prefix (A)."""
    ax = abs(x)
    for f, u in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA"),
                 (1e-18, "aA")):
        if ax >= f:
            return f"{x / f:.3g} {u}"
    return f"{x / 1e-18:.3g} aA" if ax else "0 A"


def _v(x: float) -> str:
    """3 significant digits with a unit prefix (V)."""
    ax = abs(x)
    for f, u in ((1.0, "V"), (1e-3, "mV"), (1e-6, "uV"), (1e-9, "nV"), (1e-12, "pV")):
        if ax >= f:
            return f"{x / f:+.3g} {u}"
    return "0 V" if not ax else f"{x / 1e-12:+.3g} pV"


def _s(x: float) -> str:
    return f"{x:.0f} s" if x >= 10 else f"{x:.1f} s"


def write_report(results: dict, path) -> Path:
    """A markdown section of the bench's figures (deterministic: no times of day)."""
    def order(d: dict) -> dict:
        return {c: d[c] for c in sorted(d, key=lambda c: (list(CORNERS) + [c]).index(c))}

    L = [f"## The bridge bench ({results.get('subckt', '')})", "",
         f"Netlist `{Path(results.get('netlist', '')).name}`; 100 ohm between OUTP and OUTN, "
         f"VS = {VS:.2f} V, target amplitude {TARGET_MV:g} mV, step limit "
         f"{STEP_MAX_PCT:g} %, best-code limit {BEST_MAX_PCT:g} % (python3 -m haburst.bridge).",
         ""]
    dc = order(results.get("dc", {}))
    tr = order(results.get("tran", {}))
    if dc:
        L += ["### DC sweep", "",
              "| corner | dir | A(0) mV | A(16) mV | smallest step % | largest step % "
              "| best code | A mV | error % | I(VS) at best mA |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for c, r in dc.items():
            for d in ("p", "n"):
                a = r[d]["amp_mv"]
                s = steps_pct(a)
                k, e = best_code(a)
                L.append(f"| {c} | {d} | {a[0]:.1f} | {a[-1]:.1f} | {min(s):.2f} | "
                         f"{max(s):.2f} | {k} | {a[k]:.1f} | {e:+.2f} | "
                         f"{r[d]['i_vs_ma'][k]:.3g} |")
        L.append("")
        for c, r in dc.items():
            sp, sn = steps_pct(r["p"]["amp_mv"]), steps_pct(r["n"]["amp_mv"])
            L += [f"#### {c}: steps in % of {TARGET_MV:g} mV", "",
                  f"| k | A p mV | step p % | A n mV | step n % | 0.35 um design: "
                  f"{REF_035_PCT:g} % |", "|---|---|---|---|---|---|"]
            L.append(f"| 0 | {r['p']['amp_mv'][0]:.1f} | | {r['n']['amp_mv'][0]:.1f} | | |")
            for k in range(1, len(sp) + 1):
                L.append(f"| {k} | {r['p']['amp_mv'][k]:.1f} | {sp[k - 1]:.2f} | "
                         f"{r['n']['amp_mv'][k]:.1f} | {sn[k - 1]:.2f} | {REF_035_PCT:.2f} |")
            L.append("")
    if tr:
        L += ["### Transient (500 Mb/s Manchester, ideal drivers with the kit's edges)", ""]
        L += ["| corner | G1 rise / fall ns (20-80 %) | D1 rise / fall ns (20-80 %) "
              "| max abs(tran - DC) p mV | n mV |", "|---|---|---|---|---|"]
        for c, r in tr.items():
            eg, ed = r["edges"]["G1"], r["edges"]["D1"]
            dp = dn = float("nan")
            if c in dc:
                dp = max(abs(x - y) for x, y in zip(r["pos_mv"], dc[c]["p"]["amp_mv"]))
                dn = max(abs(-x - y) for x, y in zip(r["neg_mv"], dc[c]["n"]["amp_mv"]))
            L.append(f"| {c} | {eg['rise_tr']:.3f} / {eg['fall_tr']:.3f} | "
                     f"{ed['rise_tr']:.3f} / {ed['fall_tr']:.3f} | {dp:.2f} | {dn:.2f} |")
        L.append("")
        cs = list(tr)
        L += ["Amplitude per code (mean of the chip-end samples, mV; + = p chips, "
              "- = n chips):", "",
              "| k | " + " | ".join(f"{c} + | {c} -" for c in cs) + " |",
              "|---|" + "---|---|" * len(cs)]
        for k in range(len(tr[cs[0]]["pos_mv"])):
            L.append(f"| {k} | " + " | ".join(
                f"{tr[c]['pos_mv'][k]:.1f} | {tr[c]['neg_mv'][k]:.1f}" for c in cs) + " |")
        L.append("")
    pz = order(results.get("pause", {}))
    if pz:
        L += ["### Pause (keepers on, gate nets undriven, every code on)", "",
              "| corner | V(OUTP) - VS | V(OUTN) - VS | I(100 ohm) | I(VS) | I(VDD) "
              "| G1 / G2 / D1 / D2 V |", "|---|---|---|---|---|---|---|"]
        for c, p in pz.items():
            g = p["gates_v"]
            L.append(f"| {c} | {_v(p['outp_minus_vs_v'])} | "
                     f"{_v(p['outn_minus_vs_v'])} | {_i(p['i_r_a'])} | "
                     f"{_i(p['i_vs_a'])} | {_i(p['i_vdd_a'])} | "
                     + " / ".join(f"{g[n]:.3f}" for n in DATA_NETS) + " |")
        L.append("")
    dr = results.get("drift")
    if dr:
        L += [f"### Temperature drift (tt, VDD {CORNERS[DRIFT_CORNER]['vdd']:.2f} V, code "
              f"{dr['code']}: the best code at 25 C, direction p)", "",
              "Zdiff is the incremental (Thevenin, 100 / 110 ohm) impedance; R static = "
              "100 ohm x (VS / A - 1) is the large-signal one (the fit's open-circuit "
              "voltage is not VS: the switches are not linear).", "",
              "| T C | A mV | Zdiff ohm | R static ohm |", "|---|---|---|---|"]
        for t, a, z, r in zip(dr["temps_c"], dr["amp_mv"], dr["zdiff_ohm"],
                              dr["r_static_ohm"]):
            L.append(f"| {t:g} | {a:.1f} | {z:.2f} | {r:.2f} |")
        L += ["", f"Drift of A: {dr['amp_drift_0_80_pct']:+.2f} % from 0 to 80 C, "
              f"{dr['amp_drift_m40_125_pct']:+.2f} % from -40 to 125 C; of Zdiff: "
              f"{dr['z_drift_0_80_pct']:+.2f} % and {dr['z_drift_m40_125_pct']:+.2f} % "
              f"(the 0.35 um design: {REF_035_DRIFT_PCT:g} % from 0 to 80 C).", ""]
    fails = results.get("failures", failures(results))
    L += ["### Verdict", ""]
    L += [f"- FAIL {e}" for e in fails] if fails else ["Every step rises and stays within "
                                                       "the limit, the best code within its "
                                                       "limit, the pause holds."]
    L.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path


# --------------------------------------------------------------------------
# the committed figures: reports/switch_row.json and .md
# --------------------------------------------------------------------------
REPORT_JSON = tech.ROOT / "reports" / "switch_row.json"
REPORT_MD = tech.ROOT / "reports" / "switch_row.md"


def cases_dir(row: str | None = None) -> Path:
    """tests/cases/ROW_bench: the bench's decks as they run on the extracted row."""
    return tech.ROOT / "tests" / "cases" / f"{row or row_name()}_bench"


def case_decks(netlist: Path, subckt: str, drift_code: int) -> dict[str, str]:
    """Every deck of the default run (file name -> text), the netlist included by its
    file name only (the decks run beside a copy of it)."""
    pins = row_pins()
    out = {}
    for c in DEFAULT_CORNERS:
        out[f"dc_{c}.sp"] = deck_dc(netlist, subckt, c, pins)
        out[f"tran_{c}.sp"] = deck_tran(netlist, subckt, c, pins, edges(c))
    for c in list(DEFAULT_CORNERS) + list(PAUSE_EXTRA):
        out[f"pause_{c}.sp"] = deck_pause(netlist, subckt, c, pins)
    out["drift.sp"] = deck_drift(netlist, subckt, pins, drift_code)
    inc = f'.include "{Path(netlist).resolve()}"'
    return {k: v.replace(inc, f'.include "{Path(netlist).name}"') for k, v in out.items()}


def write_cases(netlist: Path, subckt: str, drift_code: int, out: Path | None = None) -> Path:
    out = out or cases_dir()
    out.mkdir(parents=True, exist_ok=True)
    decks = case_decks(netlist, subckt, drift_code)
    for f in out.glob("*.sp"):
        if f.name not in decks:
            f.unlink()
    for name, text in decks.items():
        (out / name).write_text(text)
    return out


def write_committed(results: dict, json_path: Path = REPORT_JSON,
                    md_path: Path = REPORT_MD) -> tuple[Path, Path]:
    c = committed_form(results)
    json_path.write_text(json.dumps(c, indent=1, sort_keys=True) + "\n")
    render_md(c, md_path)
    return json_path, md_path


def render_md(c: dict, md_path: Path = REPORT_MD) -> Path:
    """reports/switch_row.md from the committed figures."""
    tmp = md_path.with_suffix(".body.tmp")
    write_report(c, tmp)
    body = tmp.read_text()
    tmp.unlink()
    head = [f"# The switch row after extraction ({c.get('row', '')})", "",
            "Written by `make sweep` (`python3 -m haburst.bridge --extracted --write`) from the "
            "R/C netlist that Magic extracts from the flat row (`python3 -m haburst.row`); the "
            "figures are also in `reports/switch_row.json`, which `make test` compares with a "
            f"fresh run (every figure within {COMPARE_REL * 100:g} %).  Figures not met are "
            "rows of reports/GAPS.md.", ""]
    md_path.write_text("\n".join(head) + body.replace("## The bridge bench", "## The bench", 1))
    return md_path


# --------------------------------------------------------------------------
# the error table against the accuracy reference
# --------------------------------------------------------------------------
UNITS = {"mv": "mV", "ma": "mA", "a": "A", "v": "V", "ohm": "ohm", "pct": "points of %"}


def _tol(name: str) -> str:
    a, r = TOLERANCE[name]
    unit = UNITS[name.rsplit("_", 1)[-1]]
    parts = ([f"{r * 100:g} %"] if r else []) + ([f"{a:g} {unit}"] if a else [])
    return " or ".join(parts)


def accuracy_table(figs, errs: list[str]) -> list[str]:
    """Markdown: per job and figure, the one nearest its tolerance."""
    L = ["| job | figure | tolerance | worst at | run | reference | error | of the tolerance |",
         "| --- | --- | --- | --- | ---: | ---: | ---: | ---: |"]
    for (job, name), f in sorted(accuracy_rows(figs).items(),
                                 key=lambda kv: (["dc", "tran", "pause", "drift",
                                                  "drift_dc_best"] + [kv[0][0]]).index(kv[0][0])):
        where = f.path.split("/", 1)[1] if "/" in f.path else f.path
        L.append(f"| {job} | {name} | {_tol(name)} | {where} | {f.value:.6g} | {f.ref:.6g} "
                 f"| {f.err:.3g} | {f.of_limit:.2f} |")
    n = len(figs)
    L += ["", f"{n} figures compared; " + (f"{len(errs)} not within tolerance, missing or "
          "garbled:" if errs else "every one within its tolerance.")]
    L += [f"- {e}" for e in errs]
    return L
