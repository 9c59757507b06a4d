# ------------------------------------------------------------------------------
# test_noise.py  operating-point hand-over of the noise bench
# ------------------------------------------------------------------------------

import pytest

from swale import noise

WRNODEV = """* Intermediate Transient Solution
* Circuit: * noise bench
* Recorded at simulation time: 0
.ic v(vdd) = 3
.ic v(xsteer.np1) = 1.81547
.ic v(vcmnode) = -0.0125
"""


def test_ic_lines_become_nodesets():
    lines = noise.nodeset(WRNODEV).splitlines()
    assert lines == [".nodeset v(vdd)=3", ".nodeset v(xsteer.np1)=1.81547", ".nodeset v(vcmnode)=-0.0125"]


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        noise.nodeset(WRNODEV + ".ic v(rep) 1.5\n")
    with pytest.raises(ValueError):
        noise.nodeset(WRNODEV + ".ic v(rep) = one\n")


def test_empty_file_fails():
    with pytest.raises(ValueError):
        noise.nodeset("* Recorded at simulation time: 0\n")


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        noise.settings_from({"SIGNOFF_DIR": "/tmp"})
