"""The pipeline check of the control cells (iltri/pipeline.py; Iltri
specification, section 4.3, pipeline_check): the token pattern and the run
from the specification's values, the decoding of the rails at their limits,
the verdict over the stages, the figures, the report with its freshness, the
two planted faults of the catalogue (stagectl_pc_ev_swapped, cd_single_rail)
that the check must fail on, a second run with another token count against
the reported cycle time, and the thesis's cycle-time equations from the
Liberty."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest
import yaml

from iltri import pipeline as P
from iltri.ngspice import SimError, cell_netlist
from iltri.spec import ROOT, spec

CASES = ROOT / "tests" / "cases" / "pipeline"
VDD = 1.2


# --- The specification's values ---------------------------------------------------

def test_parameters_are_the_specifications():
    p = spec()["pipeline_check"]
    assert P.params() is not None
    assert int(p["stages"]) == 4 and int(p["tokens"]) == 16 and int(p["width_bits"]) == 1
    assert P.sinks() == {"fast": float(p["sinks"]["fast_ack_ns"]), "slow": float(p["sinks"]["slow_ack_ns"])}
    assert list(p["corners"]) == ["typ", "slow"]


def test_pattern_alternates_with_two_repeats():
    pat = P.pattern(16)
    assert len(pat) == 16 and pat[0] == 0
    repeats = [k for k in range(1, 16) if pat[k] == pat[k - 1]]
    assert len(repeats) == 2, pat
    assert set(pat) == {0, 1}


def test_pattern_too_short_is_refused():
    with pytest.raises(SimError):
        P.pattern(4)


def test_other_style_is_refused(monkeypatch):
    p = dict(spec()["pipeline_check"], style="nokit_style")
    monkeypatch.setattr(P, "spec", lambda: {"pipeline_check": p})
    with pytest.raises(SimError, match="pd_hybrid"):
        P.params()


def test_missing_section_is_refused(monkeypatch):
    monkeypatch.setattr(P, "spec", lambda: {})
    with pytest.raises(SimError):
        P.params()


def _deck(ack):
    nets = {c: f".subckt {c}\n.ends\n" for c in P.CELLS_USED}
    caps = {"controller_T": 0.002, "gate_AT": 0.0017, "gate_AF": 0.0018}
    return P.deck("typ", ack, nets, caps, 4, 16)


def test_deck_takes_the_sinks_and_the_run_length_from_the_specification():
    slow = P.sinks()["slow"]
    d = _deck(slow)
    assert f"TD={slow:g}n" in d
    stop = (16 + 4) * (2 * slow + P.PER_TOKEN_NS)
    assert re.search(rf"^tran \S+ {stop:g}n 0 ", d, re.M)
    fast = _deck(P.sinks()["fast"])
    assert "Tsnk" not in fast and "Adac2 [snkv] [s5] dacb" in fast
    # every stage's cells, the source and the sink
    for s in range(1, 5):
        for inst in ("Xg", "Xd", "Xc", "Xbp", "Xbe"):
            assert re.search(rf"^{inst}{s} ", d, re.M), (inst, s)
    assert "Cs1_stage0 s1 0 0.002p" in d and "Cq_f_stage5 q4f 0 0.0018p" in d


def test_source_table_walks_the_pattern_and_ends_at_spacer():
    pat = [0, 1, 1]
    t = P.source_table(pat).splitlines()[1:]
    assert t == ["0 0s 1s 1 -> 1", "1 1s 1s 1 -> 2", "2 1s 1s 1 -> 3", "3 0s 0s 1 -> 3"]


# --- Decoding the rails ------------------------------------------------------------

def _wave(events, n=400, dt=1e-11):
    """Rails from [(t_index, QT level frac, QF level frac)] held until the next."""
    t = [k * dt for k in range(n)]
    vt, vf = [0.0] * n, [0.0] * n
    for i, (k, a, b) in enumerate(events):
        end = events[i + 1][0] if i + 1 < len(events) else n
        for j in range(k, end):
            vt[j], vf[j] = a * VDD, b * VDD
    return t, vt, vf


def test_decode_clean_tokens():
    t, vt, vf = _wave([(0, 0, 0), (10, 1, 0), (50, 0, 0), (90, 0, 1), (130, 0, 0), (170, 0, 1), (210, 0, 0)])
    d = P.decode(t, vt, vf, VDD)
    assert d["tokens"] == [1, 0, 0] and not d["errors"]
    assert d["times"][0] == pytest.approx(9.5e-11, abs=1e-11)


@pytest.mark.parametrize("peak,glitch", [(P.HIGH_FRAC - 0.01, True), (P.HIGH_FRAC + 0.01, False)])
def test_decode_rail_just_short_of_high_is_a_glitch(peak, glitch):
    t, vt, vf = _wave([(0, 0, 0), (10, peak, 0), (50, 0, 0), (90, 0, 1), (130, 0, 0)])
    d = P.decode(t, vt, vf, VDD)
    if glitch:
        assert d["tokens"] == [0] and any("glitch" in e for e in d["errors"])
    else:
        assert d["tokens"] == [1, 0] and not d["errors"]


@pytest.mark.parametrize("other,bad", [(P.LOW_FRAC + 0.01, True), (P.LOW_FRAC - 0.01, False)])
def test_decode_both_rails_off_low(other, bad):
    t, vt, vf = _wave([(0, 0, 0), (10, 1, other), (50, 0, 0)])
    d = P.decode(t, vt, vf, VDD)
    assert bool([e for e in d["errors"] if "both rails" in e]) == bad


@pytest.mark.parametrize("rail", ["t", "f"])
def test_decode_not_at_spacer_at_the_start(rail):
    t, vt, vf = _wave([(0, 1 if rail == "t" else 0, 1 if rail == "f" else 0), (50, 0, 0)])
    assert any("not at spacer" in e for e in P.decode(t, vt, vf, VDD)["errors"])


# --- The verdict --------------------------------------------------------------------

WANT = [0, 1, 0, 1, 1, 0]


@pytest.mark.parametrize("got,kind", [
    ([0, 1, 0, 1, 1], "lost"),
    ([0, 1, 0, 1, 1, 0, 0], "more than sent"),
    ([0, 1, 1, 0, 1, 1], "doubled or stale"),
    ([0, 1, 0, 1, 0], "lost"),
])
def test_diagnose(got, kind):
    assert kind in P.diagnose(got, WANT)


def test_diagnose_equal_is_empty():
    assert P.diagnose(list(WANT), WANT) == ""


def _streams(per_stage):
    return {s: {"tokens": tk, "times": [], "errors": er} for s, (tk, er) in enumerate(per_stage)}


@pytest.mark.parametrize("bad_stage", range(5))
def test_one_stage_wrong_fails_the_run(bad_stage):
    per = [(list(WANT), []) for _ in range(5)]
    per[bad_stage] = (WANT[:-1], [])
    v = P.judge(_streams(per), WANT)
    assert not v["ok"] and [s for s, x in v["stages"].items() if not x["ok"]] == [bad_stage]


@pytest.mark.parametrize("bad_stage", [0, 4])
def test_one_stage_with_an_error_fails_the_run(bad_stage):
    per = [(list(WANT), []) for _ in range(5)]
    per[bad_stage] = (list(WANT), ["glitch on QT"])
    assert not P.judge(_streams(per), WANT)["ok"]


def test_all_stages_right_pass():
    assert P.judge(_streams([(list(WANT), []) for _ in range(5)]), WANT)["ok"]


def test_no_stage_is_no_pass():
    assert not P.judge({}, WANT)["ok"]


@pytest.mark.parametrize("order", ["up", "down"])
def test_figures_median_min_max_in_either_order(order):
    gaps = [1.0, 1.2, 0.8, 1.1] if order == "up" else [1.1, 0.8, 1.2, 1.0]
    times, t = [], 5e-9
    for k in range(4):                       # the pipeline filling: tokens 0..3
        times.append(t)
        t += 0.3e-9
    for g in gaps + [1.05]:
        times.append(t)
        t += g * 1e-9
    streams = {0: {"times": [1e-9]}, 4: {"times": times}}
    f = P.figures(streams, 4)
    assert f["cycle_min_ns"] == pytest.approx(0.8) and f["cycle_max_ns"] == pytest.approx(1.2)
    assert f["cycle_ns"] == pytest.approx(1.05) and f["intervals"] == 4
    assert f["latency_ns"] == pytest.approx(4.0)


def test_figures_need_a_full_pipeline():
    with pytest.raises(SimError):
        P.figures({0: {"times": [0.0]}, 4: {"times": [1e-9] * 5}}, 4)


# --- Reading the waveforms ------------------------------------------------------------

def test_read_waves(tmp_path):
    p = tmp_path / "wave.txt"
    p.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n")
    t, v = P.read_waves(p, ["a", "b"])
    assert t == [0, 1e-9] and v == {"a": [0, 1], "b": [1, 0]}


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0\n 1 1\n", " time v(a) v(b)\n 0 0 1\n 1e-9 x 0\n",
                                  " time v(a) v(b)\n 0 0 1\n 1e-9 1\n", " time v(a) v(b)\n 0 0 1\n"])
def test_read_waves_garbled_fails(tmp_path, text):
    p = tmp_path / "wave.txt"
    p.write_text(text)
    with pytest.raises(SimError):
        P.read_waves(p, ["a", "b"])


def test_read_waves_missing_fails(tmp_path):
    with pytest.raises(SimError, match="no waveforms"):
        P.read_waves(tmp_path / "none.txt", ["a"])


# --- The report ----------------------------------------------------------------------

def test_report_passes_every_run():
    data = P.report()
    assert P.problems(data) == []
    for key, r in data["runs"].items():
        assert r["ok"], (key, r["per_stage"])
        assert r["pattern"] == "".join(map(str, P.pattern(16)))
        for s, v in r["per_stage"].items():
            assert v["tokens"] == r["pattern"], (key, s)
        assert 0 < r["latency_ns"] < r["cycle_ns"] * 4
        assert r["cycle_min_ns"] <= r["cycle_ns"] <= r["cycle_max_ns"]
    # the slow sink sets the pace: each token waits for two acknowledges
    for c in spec()["pipeline_check"]["corners"]:
        slow, fast = data["runs"][f"{c}_slow"], data["runs"][f"{c}_fast"]
        assert slow["cycle_ns"] > 2 * P.sinks()["slow"] * 0.5
        assert fast["cycle_ns"] < slow["cycle_ns"]


@pytest.mark.parametrize("key", ["typ_fast", "typ_slow", "slow_fast", "slow_slow"])
@pytest.mark.parametrize("damage", ["stage_token", "verdict", "figure"])
def test_one_run_failing_is_found_alone(key, damage):
    """A copy of the report with one run damaged (one stage's tokens, its
    verdict or its cycle time) shows that run alone."""
    import copy
    data = copy.deepcopy(P.report())
    r = data["runs"][key]
    if damage == "stage_token":
        r["per_stage"]["2"]["tokens"] = r["pattern"][:-1]
    elif damage == "verdict":
        r["ok"] = False
    else:
        r.pop("cycle_ns")
    got = P.problems(data)
    assert got and all(g.startswith(key) for g in got), got


@pytest.mark.parametrize("cn", ["typ", "slow"])
def test_equations_missing_at_one_corner_is_found(cn):
    import copy
    data = copy.deepcopy(P.report())
    data["equations"].pop(cn)
    assert P.problems(data) == [f"{cn}: no cycle time from the equations"]


def test_report_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(P, "report_path", lambda: tmp_path / "pipeline.json")
    with pytest.raises(Exception, match="missing"):
        P.report()


def test_report_garbled_fails(tmp_path, monkeypatch):
    p = tmp_path / "pipeline.json"
    p.write_text("{ not json")
    monkeypatch.setattr(P, "report_path", lambda: p)
    monkeypatch.setattr(P, "report_sources", lambda: [ROOT / "spec" / "iltri-spec.yaml"])
    with pytest.raises(SimError, match="unreadable"):
        P.report()


def test_report_short_of_a_run_fails(tmp_path, monkeypatch):
    data = json.loads(P.report_path().read_text())
    data["runs"].pop("slow_fast")
    p = tmp_path / "pipeline.json"
    p.write_text(json.dumps(data))
    monkeypatch.setattr(P, "report_path", lambda: p)
    monkeypatch.setattr(P, "report_sources", lambda: [ROOT / "spec" / "iltri-spec.yaml"])
    with pytest.raises(SimError, match="no run of"):
        P.report()


def test_second_run_with_other_token_count_agrees(tmp_path):
    """An independent run (8 tokens, fast sink, typ) gives the reported cycle
    time within 5 % and the same latency within 5 %."""
    ref = P.report()["runs"]["typ_fast"]
    r = P.run_case("typ", "fast", tmp_path, tokens=8)
    assert r["ok"], r["per_stage"]
    assert r["cycle_ns"] == pytest.approx(ref["cycle_ns"], rel=0.05)
    assert r["latency_ns"] == pytest.approx(ref["latency_ns"], rel=0.05)


def test_stages_wait_for_a_slow_source(tmp_path):
    """Beyond the specification's cases: a source that answers stage 1's
    acknowledge only after the slow sink's time, so that stage 1 waits in
    evaluate for each token (8 tokens, fast sink, slow corner): every token
    passes."""
    r = P.run_case("slow", "fast", tmp_path, tokens=8, source_ns=P.sinks()["slow"])
    assert r["ok"], r["per_stage"]
    assert r["cycle_ns"] > P.sinks()["slow"]


# --- The planted faults (tests/cases/pipeline) ------------------------------------------

def apply_case(netlist: str, case: dict) -> str:
    """Apply a deliberate test bug of tests/cases/pipeline to a copy of a
    cell's extracted netlist."""
    out = []
    for line in netlist.splitlines():
        f = line.split()
        if "swap_ports" in case and f and f[0].lower() == ".subckt":
            a, b = case["swap_ports"]
            assert a in f and b in f, f
            ia, ib = f.index(a), f.index(b)
            f[ia], f[ib] = f[ib], f[ia]
            line = " ".join(f)
        if "gate_from" in case and len(f) > 5 and f[0].upper().startswith("X") and f[5].startswith("sg13_lv_"):
            if f[2] == case["gate_from"]:
                f[2] = case["gate_to"]
                line = " ".join(f)
        out.append(line)
    text = "\n".join(out) + "\n"
    assert text != netlist + ("\n" if not netlist.endswith("\n") else ""), "the case changed nothing"
    return text


@pytest.mark.parametrize("name", ["stagectl_pc_ev_swapped", "cd_single_rail"])
def test_planted_fault_fails_the_check(name, tmp_path):
    path = CASES / f"{name}.yaml"
    assert path.read_text().startswith("# Deliberate test bug")
    case = yaml.safe_load(path.read_text())
    assert case["fault"] == name
    damaged = apply_case(cell_netlist(case["cell"], "typ")[0], case)
    r = P.run_case("typ", "fast", tmp_path, nets={case["cell"]: damaged})
    assert not r["ok"], r


def test_fault_cases_are_in_the_specifications_catalogue():
    ids = {f["id"] for f in spec()["faults"]}
    for p in CASES.glob("*.yaml"):
        assert yaml.safe_load(p.read_text())["fault"] in ids


def test_cycle_time_against_equation_3_8():
    """The measured cycle time (fast sink) against the thesis's equation 3.8
    summed from the cells' own Liberty, an independent estimate."""
    assert P.cycle_vs_equation(P.report()) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("cn", ["typ", "slow"])
def test_cycle_just_past_the_equation_fails_alone(cn, side):
    import copy
    data = P.report()
    eq = data["equations"][cn]["eq3_8_ns"]
    for frac, fails in ((P.CYCLE_VS_EQ38_REL * 1.01, True), (P.CYCLE_VS_EQ38_REL * 0.99, False)):
        d = copy.deepcopy(data)
        d["runs"][f"{cn}_fast"]["cycle_ns"] = eq * (1 + side * frac)
        got = [g.split(":")[0] for g in P.cycle_vs_equation(d)]
        assert got == ([cn] if fails else []), (frac, got)


# --- The thesis's equations from the Liberty -----------------------------------------------

@pytest.mark.parametrize("when,levels,ok", [
    ("S&G", {"S": 1}, True), ("S&G", {"S": 0}, False), ("!AF&BT&!BF&PC&EV", {"BT": 1, "BF": 0, "AF": 0}, True),
    ("!AF&BT&!BF&PC&EV", {"BT": 0}, False), ("", {"X": 1}, True)])
def test_when_holds(when, levels, ok):
    assert P._holds(when, levels) is ok


@pytest.mark.parametrize("cn", ["typ", "slow"])
def test_cycle_terms_and_equations(cn):
    terms = P.cycle_terms(cn)
    assert [t["term"] for t in terms][:2] == ["t_ev.N", "t_ev*.N+1"] and len(terms) == 9
    assert all(t["delay_ns"] > 0 and t["transition_ns"] > 0 for t in terms)
    # edges alternate through the loop as equation 3.7 orders them
    assert [t["arc"].split()[-1] for t in terms] == ["rise", "fall", "rise", "fall", "fall", "rise",
                                                      "fall", "rise", "rise"]
    eq = P.equations(terms)
    assert eq["eq3_8_ns"] == pytest.approx(sum(t["delay_ns"] for t in terms))
    assert 0 < eq["eq3_2_ns"] < eq["eq3_8_ns"]
