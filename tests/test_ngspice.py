import math
from pathlib import Path

import pytest

from ebrix.char.reduce import crossing
from ebrix.spice.ngspice import NgspiceError, Session, kit_models, read_waveforms

R, C = 1e3, 1e-12
RC_DECK = [
    "* two devices: a resistor into a capacitor",
    "vin in 0 pwl(0 0 1p 1 1 1)",
    f"r1 in out {R:g}",
    f"c1 out 0 {C:g}",
]


def test_transient_gives_the_rc_crossing(tmp_path):
    with Session(tmp_path, RC_DECK, name="rc") as session:
        data, measures = session.transient([], 1e-12, 5e-9, 1e-12, ["v(out)"], "rc",
                                           measures=["half when v(out)=0.5 rise=1"])
        assert session.transients == 1
    half = crossing(data[:, 0], data[:, 1], 0.5, True, 0, 5e-9)
    assert half == pytest.approx(R * C * math.log(2), rel=0.01)
    assert measures["half"] == pytest.approx(half, rel=0.01)


# without wr_singlescale wrdata writes a time column before each vector
def test_each_vector_has_its_own_column(tmp_path):
    with Session(tmp_path, RC_DECK, name="rc") as session:
        data, _ = session.transient([], 1e-12, 5e-9, 1e-12, ["v(in)", "v(out)"], "rc")
    assert data.shape[1] == 3
    assert data[-1, 1] == pytest.approx(1.0)
    assert crossing(data[:, 0], data[:, 2], 0.5, True, 0, 5e-9) == pytest.approx(R * C * math.log(2), rel=0.01)


class Canned(Session):
    """Answers every command with the same lines, as ngspice would print them."""

    def __init__(self, answer: list[str]):
        super().__init__(Path("."), [])
        self.answer = answer

    def command(self, lines, what="a command"):
        return self.answer


@pytest.mark.parametrize("text", ["1.5e-12x", "-", "nan", "inf"])
def test_a_value_that_is_no_number_raises(text):
    assert Canned(["delay = 1.5e-12"]).values([], ["delay"]) == {"delay": 1.5e-12}
    with pytest.raises(NgspiceError, match="where a"):
        Canned([f"delay = {text}"]).values([], ["delay"])


def test_a_failed_measure_raises(tmp_path):
    with Session(tmp_path, RC_DECK, name="rc") as session:
        with pytest.raises(NgspiceError, match="never"):
            session.transient([], 1e-12, 1e-9, 1e-12, ["v(out)"], "rc", measures=["never when v(out)=2 rise=1"])


def test_an_unknown_command_raises(tmp_path):
    with Session(tmp_path, RC_DECK, name="rc") as session:
        with pytest.raises(NgspiceError, match="complained"):
            session.command(["nosuchcommand 1 2"])


def test_a_broken_deck_raises(tmp_path):
    deck = RC_DECK + ["r2 out"]
    with pytest.raises(NgspiceError):
        with Session(tmp_path, deck, name="broken"):
            pass


def test_a_missing_value_raises(tmp_path):
    with Session(tmp_path, RC_DECK, name="rc") as session:
        with pytest.raises(NgspiceError, match="complained"):
            session.values(["op"], ["nothing_here"])
        # a vector prints as a table, not as one number
        with pytest.raises(NgspiceError, match="no value for wave"):
            session.values(["tran 10p 100p", "let wave = v(out)"], ["wave"])


def test_operating_point(tmp_path):
    with Session(tmp_path, RC_DECK, name="rc") as session:
        values = session.operating_point([], {"current": "-i(vin)"}, what="rc at rest")
    assert values["current"] == pytest.approx(0, abs=1e-15)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        Session(tmp_path, RC_DECK).start()


def test_kit_models_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        kit_models("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="no kit models"):
        kit_models("tt")


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 2\n1e-9 1 nan\n")
    with pytest.raises(NgspiceError, match="finite"):
        read_waveforms(path, 2)
    path.write_text("0 1\n1e-9 1\n")
    with pytest.raises(NgspiceError, match="columns"):
        read_waveforms(path, 2)
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(NgspiceError, match="columns"):
        read_waveforms(path, 2)
    path.write_text("0 1 x\n")
    with pytest.raises(NgspiceError):
        read_waveforms(path, 2)
    with pytest.raises(NgspiceError, match="no waveform"):
        read_waveforms(tmp_path / "none.txt", 2)
