import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PLATFORM = ROOT / "block" / "platform" / "ebrix_sc7t"
CELLS = ["inv_1", "buf_2", "tie_1", "dff_ppc_1", "tap_1", "fill_1", "fill_2"]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def library(tmp_path, cells=CELLS, liberty_cells=CELLS):
    """A library folder that holds each view the platform names; the flow is not run on it."""
    lib = tmp_path / "lib"
    for folder in ("lef", "gds", "lib", "techlef"):
        (lib / folder).mkdir(parents=True)
    (lib / "techlef" / "ebrix_sc7t.tlef").write_text("SITE ebrix_sc7t_site\nEND ebrix_sc7t_site\n")
    for cell in cells:
        (lib / "lef" / f"ebrix_sc7t__{cell}.lef").write_text(f"MACRO ebrix_sc7t__{cell}\n")
        (lib / "gds" / f"ebrix_sc7t__{cell}.gds").write_bytes(b"")
    groups = "".join(f'  cell ("ebrix_sc7t__{cell}") {{ area : 1; }}\n' for cell in liberty_cells)
    for corner in CORNERS:
        (lib / "lib" / f"ebrix_sc7t__{corner}.lib").write_text(f"library (ebrix_sc7t__{corner}) {{\n{groups}}}\n")
    return lib


def parse(lib, tmp_path, **env):
    """ORFS reads the design and the platform and prints one variable, as every flow step does first."""
    environment = dict(os.environ, **env)
    return subprocess.run(
        ["make", "--no-print-directory", "-f", f"{environment['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={ROOT}/block/sampler/config.mk", f"PLATFORM_DIR={PLATFORM}",
         f"WORK_HOME={tmp_path}/work", f"EBRIX_LIB={lib}", "print-TAP_CELL_NAME"],
        capture_output=True, text=True, env=environment)


def test_a_complete_library_is_read(tmp_path):
    done = parse(library(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    assert "TAP_CELL_NAME: ebrix_sc7t__tap_1" in done.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_a_missing_lef_stops_the_flow(tmp_path, cell):
    lib = library(tmp_path)
    (lib / "lef" / f"ebrix_sc7t__{cell}.lef").unlink()
    done = parse(lib, tmp_path)
    assert done.returncode != 0
    assert f"ebrix_sc7t__{cell}.lef is missing" in done.stderr


def test_a_missing_gds_stops_the_flow(tmp_path):
    lib = library(tmp_path)
    (lib / "gds" / "ebrix_sc7t__fill_2.gds").unlink()
    done = parse(lib, tmp_path)
    assert done.returncode != 0 and "ebrix_sc7t__fill_2.gds is missing" in done.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_a_cell_missing_from_liberty_stops_the_flow(tmp_path, cell):
    lib = library(tmp_path, liberty_cells=[c for c in CELLS if c != cell])
    done = parse(lib, tmp_path)
    assert done.returncode != 0
    assert f"has no cell ebrix_sc7t__{cell}" in done.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_a_flip_flop_missing_from_one_corner_stops_the_flow(tmp_path, corner):
    lib = library(tmp_path)
    path = lib / "lib" / f"ebrix_sc7t__{corner}.lib"
    path.write_text(path.read_text().replace('  cell ("ebrix_sc7t__dff_ppc_1") { area : 1; }\n', ""))
    done = parse(lib, tmp_path)
    assert done.returncode != 0
    assert f"ebrix_sc7t__{corner}.lib has no cell ebrix_sc7t__dff_ppc_1" in done.stderr


def test_a_cell_whose_name_only_begins_another_is_not_taken_for_it(tmp_path):
    lib = library(tmp_path, liberty_cells=[c for c in CELLS if c != "fill_1"] + ["fill_12"])
    done = parse(lib, tmp_path)
    assert done.returncode != 0 and "has no cell ebrix_sc7t__fill_1" in done.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_liberty_file_stops_the_flow(tmp_path, corner):
    lib = library(tmp_path)
    (lib / "lib" / f"ebrix_sc7t__{corner}.lib").unlink()
    done = parse(lib, tmp_path)
    assert done.returncode != 0 and f"ebrix_sc7t__{corner}.lib is missing" in done.stderr


def test_a_missing_kit_stops_the_flow(tmp_path):
    done = parse(library(tmp_path), tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0 and "sky130_fd_sc_hd__nom.tlef is missing" in done.stderr


def test_an_empty_pdk_root_stops_the_flow(tmp_path):
    done = parse(library(tmp_path), tmp_path, PDK_ROOT="")
    assert done.returncode != 0 and "PDK_ROOT is not set" in done.stderr


@pytest.mark.parametrize("env,says", [
    ({"FLOW_HOME": ""}, "FLOW_HOME must name"),
    ({"FLOW_HOME": "/nonexistent/flow"}, "FLOW_HOME must name"),
    ({"PDK_ROOT": ""}, "PDK_ROOT must hold"),
    ({"PDK_ROOT": "/nonexistent/pdk"}, "PDK_ROOT must hold"),
])
def test_make_block_stops_without_the_flow_or_the_kit(env, says):
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "block-inputs"],
                          capture_output=True, text=True, env=dict(os.environ, **env))
    assert done.returncode != 0 and says in done.stderr


def test_make_block_finds_the_flow_and_the_kit():
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "block-inputs"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def floorplan(tmp_path, tracks):
    """ORFS from synthesis to the floorplan, where make_tracks.tcl runs, on the real library."""
    return subprocess.run(
        ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={ROOT}/block/sampler/config.mk", f"PLATFORM_DIR={PLATFORM}",
         f"WORK_HOME={tmp_path}/work", f"EBRIX_TRACKS={tracks}", "NUM_CORES=1", "2_1_floorplan"],
        capture_output=True, text=True)


def test_a_grid_without_a_routing_layer_stops_the_floorplan(tmp_path):
    text = (ROOT / "tracks.toml").read_text()
    head, tail = text.split("[layer.met5]")
    tracks = tmp_path / "tracks.toml"
    tracks.write_text(head)
    done = floorplan(tmp_path, tracks)
    assert done.returncode != 0
    assert "gives no tracks for routing layer met5" in done.stdout + done.stderr


def test_a_garbled_grid_stops_the_floorplan(tmp_path):
    tracks = tmp_path / "tracks.toml"
    tracks.write_text((ROOT / "tracks.toml").read_text().replace("[layer.li1]", "[layer.li1"))
    done = floorplan(tmp_path, tracks)
    assert done.returncode != 0
    assert "not TOML" in done.stdout + done.stderr


def signal_pins(lef):
    """The input and output pins of a cell LEF."""
    pins, name = [], None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
        elif words[:2] == ["DIRECTION", "INPUT"] or words[:2] == ["DIRECTION", "OUTPUT"]:
            pins.append(name)
    return pins


@pytest.mark.parametrize("orient", ["N", "FS"])
@pytest.mark.parametrize("cell", ["inv_1", "buf_2", "tie_1", "dff_ppc_1"])
def test_the_router_reaches_every_signal_pin(tmp_path, cell, orient):
    # one instance in a row of the platform's tracks, a net on each pin; the detailed router's
    # pin access must find a way onto each
    pins = signal_pins(ROOT / "lib" / "lef" / f"ebrix_sc7t__{cell}.lef")
    assert pins
    nets = "".join(f"    - n_{pin} ( u0 {pin} ) ;\n" for pin in pins)
    (tmp_path / "access.def").write_text(
        'VERSION 5.8 ;\nDIVIDERCHAR "/" ;\nBUSBITCHARS "[]" ;\nDESIGN access ;\nUNITS DISTANCE MICRONS 1000 ;\n'
        "DIEAREA ( 0 0 ) ( 18400 7140 ) ;\n"
        f"ROW ROW_0 ebrix_sc7t_site 0 2380 {orient} DO 40 BY 1 STEP 460 0 ;\n"
        f"COMPONENTS 1 ;\n    - u0 ebrix_sc7t__{cell} + PLACED ( 4600 2380 ) {orient} ;\nEND COMPONENTS\n"
        f"NETS {len(pins)} ;\n{nets}END NETS\nEND DESIGN\n")
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    lefs = [tech, ROOT / "lib" / "techlef" / "ebrix_sc7t.tlef", *sorted((ROOT / "lib" / "lef").glob("*.lef"))]
    reads = "".join(f"read_lef {lef}\n" for lef in lefs)
    (tmp_path / "access.tcl").write_text(
        f"{reads}read_def access.def\nsource {PLATFORM}/make_tracks.tcl\n"
        "set_routing_layers -signal met1-met5\npin_access\n")
    env = dict(os.environ, EBRIX_PYTHON=str(ROOT / ".venv" / "bin" / "python"), PLATFORM_DIR=str(PLATFORM),
               EBRIX_TRACKS=str(ROOT / "tracks.toml"))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "access.tcl"],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    assert "DRT-0073" not in done.stdout, [line for line in done.stdout.splitlines() if "DRT-0073" in line]
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "Complete pin access." in done.stdout


def test_synthesis_maps_the_registers_to_dff_ppc_1_and_the_floorplan_keeps_the_instantiated_cells(tmp_path):
    done = floorplan(tmp_path, ROOT / "tracks.toml")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    netlist = (tmp_path / "work/results/ebrix_sc7t/sampler/base/1_2_yosys.v").read_text()
    masters = re.findall(r"^\s*(ebrix_sc7t__\w+) ", netlist, re.M)
    assert {m: masters.count(m) for m in set(masters)} == {
        "ebrix_sc7t__dff_ppc_1": 22, "ebrix_sc7t__inv_1": 12, "ebrix_sc7t__buf_2": 1, "ebrix_sc7t__tie_1": 1}
    for line in ("12 ebrix_sc7t__inv_1 kept", "1 ebrix_sc7t__buf_2 kept", "1 ebrix_sc7t__tie_1 kept"):
        assert f"keep.tcl: {line}" in done.stdout


KEEP_NETLIST = """module top (a, y, z);
  input a;
  output y;
  output z;
  ebrix_sc7t__inv_1 u1 (.A(a), .Y(n1));
  ebrix_sc7t__buf_2 u2 (.A(n1), .X(y));
  ebrix_sc7t__tie_1 u3 (.LO(z));
endmodule
"""


@pytest.mark.parametrize("missing", [None, "ebrix_sc7t__buf_2", "ebrix_sc7t__tie_1"])
def test_keep_marks_each_instantiated_cell_and_stops_without_one(tmp_path, missing):
    netlist = KEEP_NETLIST
    if missing == "ebrix_sc7t__buf_2":
        netlist = netlist.replace("ebrix_sc7t__buf_2 u2 (.A(n1), .X(y));", "ebrix_sc7t__inv_1 u2 (.A(n1), .Y(y));")
    elif missing == "ebrix_sc7t__tie_1":
        netlist = netlist.replace("ebrix_sc7t__tie_1 u3 (.LO(z));", "ebrix_sc7t__inv_1 u3 (.A(a), .Y(z));")
    (tmp_path / "top.v").write_text(netlist)
    (tmp_path / "keep.tcl").write_text(
        f"read_liberty {ROOT}/lib/lib/ebrix_sc7t__tt_025C_1v80.lib\n"
        f"read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef\n"
        f"read_lef {ROOT}/lib/techlef/ebrix_sc7t.tlef\n"
        + "".join(f"read_lef {lef}\n" for lef in sorted((ROOT / "lib" / "lef").glob("*.lef")))
        + f"read_verilog top.v\nlink_design top\nsource {ROOT}/block/sampler/keep.tcl\n"
        "foreach inst [[ord::get_db_block] getInsts] {\n"
        "  puts \"[$inst getName] dont_touch [$inst isDoNotTouch]\"\n}\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "keep.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    if missing:
        assert done.returncode != 0
        assert f"keep.tcl: the synthesised netlist has no {missing}" in done.stdout + done.stderr
    else:
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr
        for inst in ("u1", "u2", "u3"):
            assert f"{inst} dont_touch 1" in done.stdout
