# ------------------------------------------------------------------------------
# test_noise.py  operating-point hand-over of the noise bench
# ------------------------------------------------------------------------------

import pytest

from swale import ngspice, noise

def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        noise.settings_from({"SIGNOFF_DIR": "/tmp"})


def test_operating_point_hands_every_node_to_the_noise_run(tmp_path):
    (tmp_path / "nodes.txt").write_text(".ic v(vdd) = 3.3\n.ic v(xbias.du) = 2.4\n")
    text = noise.DECK.format(name="noise", options="", nodeset=ngspice.nodesets((tmp_path / "nodes.txt").read_text()),
                             control=noise.NOISE, header="h", netlist="n", root="r", folder=tmp_path)
    assert ".nodeset v(xbias.du)=2.4" in text
    assert ".options klu" not in text
