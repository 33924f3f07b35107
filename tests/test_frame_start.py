"""The running-start study: the benches' shared start block, the starts built from it, and its figures."""

import numpy as np
import pytest

from tsense import frame_start
from tsense.spice import Simulator
from tsense.waveform import MeasurementError

BLOCK = """* running rails
alter vhold_search dc = 1
while moved > 2e-3
  if held_runs >= 6
    break
  end
  tran 50p 120n 0 200p
end
echo "rail_flat_v = $&level_flat"
"""


def deck(block=BLOCK, indent=""):
    inner = "".join(indent + line + "\n" if line else "\n" for line in block.splitlines())
    return f"* title\n.control\nlet half = 0.6\n{inner}tran 50p 5.5u 0 200p\n.endc\n.end\n"


def write_decks(folder, texts):
    for name, text in zip(frame_start.DECKS, texts):
        (folder / f"{name}.sp").write_text(text)


def test_the_block_comes_out_unindented():
    assert frame_start.block(deck(indent="  ")) == "".join(line.strip() + "\n" for line in BLOCK.splitlines())


def test_a_deck_without_one_whole_block_fails():
    with pytest.raises(MeasurementError):
        frame_start.block(deck().replace(frame_start.LAST, "echo done"))
    with pytest.raises(MeasurementError):
        frame_start.block(deck(BLOCK + BLOCK))
    with pytest.raises(MeasurementError):
        frame_start.block(f"{frame_start.LAST}\n{frame_start.FIRST}\n")


def test_every_bench_must_hold_the_same_block(tmp_path):
    write_decks(tmp_path, [deck(), deck(indent="  "), deck()])
    assert frame_start.running_start(tmp_path) == frame_start.block(deck())
    write_decks(tmp_path, [deck(), deck(BLOCK.replace("120n", "200n")), deck()])
    with pytest.raises(MeasurementError):
        frame_start.running_start(tmp_path)
    write_decks(tmp_path, [deck(), deck(), deck()])
    (tmp_path / "ripple.sp").unlink()
    with pytest.raises(MeasurementError):
        frame_start.running_start(tmp_path)


def test_the_project_benches_share_their_block():
    running = frame_start.running_start()
    assert running.count(frame_start.STOP) == 1
    assert "tran 50p 120n 0 200p" in running


def test_the_study_starts_from_the_benches_own_state():
    for name in frame_start.DECKS:
        lines = [line.strip() for line in (frame_start.ROOT / "benches" / f"{name}.sp").read_text().splitlines()]
        for line in frame_start.INITIAL.splitlines():
            assert line in lines, f"{name}.sp lacks {line!r}"


def test_each_start_changes_the_block_as_named():
    running = frame_start.block(deck())
    assert frame_start.start_lines("running", running) == running
    tighter = frame_start.start_lines("tighter", running)
    assert frame_start.TIGHTER in tighter and frame_start.LIMIT not in tighter
    assert "tran 50p 120n 0 20p" in frame_start.start_lines("running", running, "20p")
    up = frame_start.start_lines("ptat_up", running)
    assert "level_ptat + 0.0005" in up and "level_flat + -0.0005" in up
    assert "1p 0" in frame_start.start_lines("former", running)
    with pytest.raises(MeasurementError):
        frame_start.start_lines("tighter", running.replace(frame_start.STOP, "while moved > 1e-3"))
    with pytest.raises(MeasurementError):
        frame_start.start_lines("sideways", running)


def row(start, x, corner="typical", temp=100.0):
    return {"corner": corner, "temp": temp, "start": start, "x": x}


def test_changes_are_taken_from_the_running_start_at_each_point():
    rows = frame_start.changes([row("tighter", 1.2012), row("running", 1.2),
                                row("running", 0.9, "slow", -20.0), row("former", 0.891, "slow", -20.0)])
    assert [item["change_pct"] for item in rows] == pytest.approx([0.1, 0.0, 0.0, -1.0])
    with pytest.raises(MeasurementError):
        frame_start.changes([row("tighter", 1.2)])
    with pytest.raises(MeasurementError):
        frame_start.changes([row("running", 1.2), row("running", 1.2)])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_judged_start_is_found_in_either_order(order):
    rows = frame_start.changes([row("running", 1.0), row("tighter", 0.99993), row("ptat_up", 1.0004),
                                row("tighter", 1.00004, "slow", -20.0), row("running", 1.0, "slow", -20.0),
                                row("former", 1.001)])
    assert frame_start.worst(rows[::order])["change_pct"] == pytest.approx(-0.007)
    with pytest.raises(MeasurementError):
        frame_start.worst([item for item in rows if item["start"] in ("running", "ptat_up", "former")])


class Scripted(Simulator):
    """Writes a clock table at two known frequencies and answers with the given figures."""

    def __init__(self, folder, answer, f_ptat=100e6, f_flat=80e6):
        super().__init__(folder, "", "")
        self.answer = answer
        self.frequencies = (f_ptat, f_flat)

    def run(self, title, body):
        self.folder.mkdir(parents=True, exist_ok=True)
        time = np.linspace(0, 5.6e-6, 560001)
        clocks = [1.2 * ((time * f) % 1.0 < 0.5) for f in self.frequencies]
        with open(self.folder / "clocks.dat", "w") as handle:
            handle.write("time v(clk_ptat) v(clk_flat)\n")
            for values in zip(time, *clocks):
                handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")
        return dict(self.answer)


def test_one_run_gives_x_over_the_window(tmp_path):
    simulator = Scripted(tmp_path, {"start_ptat_v": 0.45, "start_flat_v": 0.42})
    result = frame_start.one(simulator, frame_start.block(deck()), "typical", 100.0, "running")
    assert result["x"] == pytest.approx(1.25, rel=1e-5)
    assert (result["rail_ptat_v"], result["rail_flat_v"]) == (0.45, 0.42)


def test_a_run_without_its_hold_levels_fails(tmp_path):
    with pytest.raises(MeasurementError):
        frame_start.one(Scripted(tmp_path, {"start_ptat_v": 0.45}), frame_start.block(deck()), "slow", -20.0, "running")
