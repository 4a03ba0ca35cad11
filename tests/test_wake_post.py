# ------------------------------------------------------------------------------
# test_wake_post.py : wake-up time and held accuracy on synthetic runs
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
import pytest

import post_runner

VDD = 1.2
PERIOD = 12.5e-9
FIRST_EDGE = 3e-9
RAMP = 50e-12
COLUMNS = ["time", "v(clk)", "v(pd)", "v(ready)", "v(holda)", "v(outap)", "v(outan)"]


# ==============================================================================
# Synthetic wake-up run
# ==============================================================================

@dataclass
class Wake:
    pd_edges: tuple = (100e-9,)
    ready_rise: float = 665.5e-9
    final: float = 0.4
    settling: float = 0.02
    time_constant: float = 150e-9
    edges: int = 130

    def edge_time(self, index):
        return FIRST_EDGE + index * PERIOD

    def held(self, edge):
        # Held value of channel A sampled at edge, settling towards final.
        return self.final * (1 + self.settling * math.exp(-(edge - self.ready_rise)
                                                          / self.time_constant))

    def a_edges(self):
        return [self.edge_time(i) for i in range(0, self.edges, 2)]

    def table(self):
        stop = self.edge_time(self.edges) + 2e-9
        clock, hold, output = [], [], []
        for index in range(self.edges):
            edge = self.edge_time(index)
            clock += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD),
                      (edge + PERIOD / 2 - RAMP / 2, VDD), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
        for edge in self.a_edges():
            start, end = edge + 0.3e-9, edge + 18.6e-9
            hold += [(start, 0.0), (start + RAMP, VDD), (end, VDD), (end + RAMP, 0.0)]
            output += [(start, 0.0), (edge + 2e-9, self.held(edge)), (end, self.held(edge)),
                       (end + 0.2e-9, 0.0)]
        pd = [(0.0, VDD)]
        level = VDD
        for edge in self.pd_edges:
            pd += [(edge - RAMP / 2, level), (edge + RAMP / 2, VDD - level)]
            level = VDD - level
        ready = [(self.ready_rise - RAMP / 2, 0.0), (self.ready_rise + RAMP / 2, VDD)]

        points = {0.0, stop}
        for group in (clock, hold, output, pd, ready):
            points.update(t for t, _ in group)
        time = np.array(sorted(t for t in points if t <= stop))

        def piecewise(pairs):
            t, v = zip(*pairs)
            return np.interp(time, t, v, left=v[0], right=v[-1])

        difference = piecewise(output)
        return {"time": time, "v(clk)": piecewise(clock), "v(pd)": piecewise(pd),
                "v(ready)": piecewise(ready), "v(holda)": piecewise(hold),
                "v(outap)": 0.55 + difference / 2, "v(outan)": 0.55 - difference / 2}

    def expected_error_pct(self):
        edges = [edge for edge in self.a_edges() if edge >= self.ready_rise]
        first, last = self.held(edges[0]), self.held(edges[-1])
        return 100 * abs(first - last) / abs(last)


def write_table(path, columns, names=COLUMNS):
    post_runner.write_table(path, columns, names)


def run_wake(folder, vdd=VDD):
    return post_runner.run_script("wake_post.py", folder, vdd)


# ==============================================================================
# Known answers
# ==============================================================================

def test_ready_time_and_held_error(tmp_path):
    wake = Wake()
    write_table(tmp_path / "wake.dat", wake.table())
    result, figures = run_wake(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ready_ns"] == pytest.approx(565.5, abs=1e-3)
    assert figures["held_error_pct"] == pytest.approx(wake.expected_error_pct(), rel=1e-4)
    assert 1.0 < figures["held_error_pct"] < 2.0


def test_pd_pulse_restarts_the_count(tmp_path):
    # The release is the last PD fall before READY, not the first.
    wake = Wake(pd_edges=(100e-9, 300e-9, 303e-9), ready_rise=868.5e-9, edges=150)
    write_table(tmp_path / "wake.dat", wake.table())
    result, figures = run_wake(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ready_ns"] == pytest.approx(565.5, abs=1e-3)


def test_ready_edge_direction(tmp_path):
    # READY falls again late in the run; only its rise counts.
    wake = Wake()
    table = wake.table()
    time = table["time"]
    table["v(ready)"] = np.where(time > 1.5e-6, 0.0, table["v(ready)"])
    write_table(tmp_path / "wake.dat", table)
    result, figures = run_wake(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ready_ns"] == pytest.approx(565.5, abs=1e-3)


def test_settled_output_gives_no_error(tmp_path):
    wake = Wake(settling=0.0)
    write_table(tmp_path / "wake.dat", wake.table())
    result, figures = run_wake(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["held_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_outputs_exchanged_keep_the_error(tmp_path):
    wake = Wake(final=-0.3)
    table = wake.table()
    table["v(outap)"], table["v(outan)"] = table["v(outan)"], table["v(outap)"]
    write_table(tmp_path / "wake.dat", table)
    result, figures = run_wake(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["held_error_pct"] == pytest.approx(wake.expected_error_pct(), rel=1e-4)


# ==============================================================================
# Missing and garbled input
# ==============================================================================

@pytest.mark.parametrize("column, word", [("v(pd)", "PD"), ("v(ready)", "READY")])
def test_signal_that_never_moves_fails(tmp_path, column, word):
    table = Wake().table()
    table[column] = np.zeros(len(table["time"]))
    write_table(tmp_path / "wake.dat", table)
    result, figures = run_wake(tmp_path)
    assert result.returncode != 0 and not figures
    assert word in result.stderr


def test_too_few_samples_after_ready_fails(tmp_path):
    wake = Wake(ready_rise=1.58e-6, edges=128)
    write_table(tmp_path / "wake.dat", wake.table())
    result, figures = run_wake(tmp_path)
    assert result.returncode != 0 and not figures
    assert "samples" in result.stderr


def test_zero_final_value_fails(tmp_path):
    write_table(tmp_path / "wake.dat", Wake(final=0.0).table())
    result, figures = run_wake(tmp_path)
    assert result.returncode != 0 and not figures


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "wake.dat", Wake().table(), [c for c in COLUMNS if c != "v(holda)"])
    result, figures = run_wake(tmp_path)
    assert result.returncode != 0 and not figures
    assert "v(holda)" in result.stderr


@pytest.mark.parametrize("how", ["missing", "empty", "nan", "truncated_row"])
def test_garbled_wake_file_fails(tmp_path, how):
    path = tmp_path / "wake.dat"
    write_table(path, Wake().table())
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "nan":
        fields = lines[200].split()
        fields[3] = "NaN"
        lines[200] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:30] + "\n")
    result, figures = run_wake(tmp_path)
    assert result.returncode != 0 and not figures
    assert "wake_post: error:" in result.stderr
