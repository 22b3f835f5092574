import pytest

import spice_run
from spice_run import LEAF_CELLS, MeasurementError, top_netlist


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/mustra_channel.spice").write_text(".subckt mustra_channel\n.ends\n")
    (tmp_path / "cells/mustra_top.spice").write_text('sim_args=["$ROOT/build/rtl/mustra_ctrl_cosim.vvp"]\n')
    (tmp_path / "build/rtl").mkdir(parents=True)
    (tmp_path / "build/rtl/mustra_ctrl_cosim.vvp").write_text("")
    monkeypatch.setattr(spice_run, "ROOT", tmp_path)
    return tmp_path


def cells(path, names):
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in names))
    return path


def test_top_netlist_points_at_the_compiled_logic(project):
    top = top_netlist(project, cells(project / "cells.spice", LEAF_CELLS)).read_text()
    assert top == f'.subckt mustra_channel\n.ends\nsim_args=["{project}/build/rtl/mustra_ctrl_cosim.vvp"]\n'


@pytest.mark.parametrize("left_out", ["mustra_bias", "mustra_vstart", "mustra_drive"])
def test_top_netlist_needs_every_leaf_cell(project, left_out):
    netlist = cells(project / "cells.spice", [name for name in LEAF_CELLS if name != left_out])
    with pytest.raises(MeasurementError, match=left_out):
        top_netlist(project, netlist)


def test_top_netlist_needs_the_channel(project):
    (project / "cells/mustra_channel.spice").unlink()
    with pytest.raises(MeasurementError, match="mustra_channel"):
        top_netlist(project, cells(project / "cells.spice", LEAF_CELLS))


def test_top_netlist_needs_the_compiled_logic(project):
    (project / "build/rtl/mustra_ctrl_cosim.vvp").unlink()
    with pytest.raises(MeasurementError, match="make rtl"):
        top_netlist(project, cells(project / "cells.spice", LEAF_CELLS))
