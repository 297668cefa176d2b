import shutil
import subprocess

import pytest

from model import spice

SEQUENCER = spice.ROOT / "build" / "sequencer.vvp"

# The sequencer's own ports, with a clock and a reset release.
DECK = """* d_cosim image under a folder with capitals
vclk clk 0 pulse(0 1.2 0 1n 1n 155n 312.5n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u 1.2)
vmode mode 0 0
rmode mode 0 1k
.model adc_sequencer adc_bridge in_low=0.6 in_high=0.6
.model dac_sequencer dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["{image}"]
asequencer_in [mode rst_n clk] [dmode drstn dclk] adc_sequencer
asequencer [dmode drstn dclk] [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16] sequencer
asequencer_out [d1 d2] [strobe frame] dac_sequencer
rstrobe strobe 0 1meg
rframe frame 0 1meg
.tran 10n 2u
.print tran v(frame)
.end
"""


@pytest.fixture
def capitalised_image(tmp_path):
    if not SEQUENCER.exists():
        pytest.fail(f"{SEQUENCER} is missing: run make rtl first")
    folder = tmp_path / "Clone" / "Build"
    folder.mkdir(parents=True)
    shutil.copy(SEQUENCER, folder / "Sequencer.vvp")
    return folder / "Sequencer.vvp"


def test_link_names_the_image_in_lower_case(tmp_path, capitalised_image):
    text = spice.link_cosim(f'sim_args=["{capitalised_image}"]', tmp_path)
    assert text == 'sim_args=["./sequencer.vvp"]'
    assert (tmp_path / "sequencer.vvp").resolve() == capitalised_image


def test_relative_image_is_left_alone(tmp_path):
    assert spice.link_cosim('sim_args=["./cosim1"]', tmp_path) == 'sim_args=["./cosim1"]'


def test_image_under_capitals_loads(tmp_path, capitalised_image):
    run = tmp_path / "Run"
    run.mkdir()
    log = spice.run(run, "cosim", DECK.format(image=capitalised_image))
    assert "No. of Data Rows" in log


def test_image_that_does_not_load_fails(tmp_path, monkeypatch):
    # ngspice can wait for ever on an image that did not load, so the log of such a run is given here.
    warning = "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
    done = subprocess.CompletedProcess([], 0, stdout=warning, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: done)
    with pytest.raises(RuntimeError, match="d_cosim image did not load"):
        spice.run(tmp_path, "cosim", DECK.format(image="./sequencer.vvp"))
