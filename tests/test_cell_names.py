"""lcvco's and ringvco's builds read into one library, as a chip with both blocks reads them."""
import os
import pathlib

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# make exports BUILD; ringvco builds into its ringvco folder
BUILT = ROOT / os.environ.get("BUILD", "build")
FOLDERS = {"lcvco": BUILT, "ringvco": BUILT / "ringvco"}


class BuildReadError(ValueError):
    """A build that cannot be read, or a netlist line that cannot be parsed."""


def drawn_cells(path):
    """Each cell of one GDS file by name, as its own shapes on each layer and its instances, sorted."""
    if not os.path.isfile(path):
        raise BuildReadError(f"{path}: no such file")
    layout = kdb.Layout()
    layout.read(str(path))
    found = {}
    for cell in layout.each_cell():
        lines = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            lines += [f"{info.layer}/{info.datatype} {shape}" for shape in cell.shapes(index).each()]
        for instance in cell.each_inst():
            lines.append(f"inst {layout.cell(instance.cell_index).name} {instance.cplx_trans} "
                         f"{instance.na}x{instance.nb} {instance.a} {instance.b}")
        found[cell.name] = "\n".join(sorted(lines))
    return found


def defined_cells(path):
    """Each subcircuit of one netlist by name, as its ports and body lines; ngspice reads names in any case."""
    if not os.path.isfile(path):
        raise BuildReadError(f"{path}: no such file")
    found = {}
    name = None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise BuildReadError(f"{path}:{number}: a .subckt inside {name} or without a name")
            name = words[1].lower()
            body = [" ".join(words[2:])]
        elif words[0].lower() == ".ends":
            if name is None:
                raise BuildReadError(f"{path}:{number}: .ends outside a subcircuit")
            found[name] = "\n".join(body)
            name = None
        elif name is None:
            raise BuildReadError(f"{path}:{number}: a line outside a subcircuit")
        else:
            body.append(" ".join(words))
    if name is not None:
        raise BuildReadError(f"{path}: {name} has no .ends")
    return found


def clashes(folders, reader, pattern):
    """Names that two files of the folders write differently, with the files on each side."""
    seen = {}
    for block, folder in folders.items():
        files = sorted(pathlib.Path(folder).glob(pattern))
        if not files:
            raise BuildReadError(f"{block}: no {pattern} in {folder}")
        for path in files:
            for name, text in reader(path).items():
                seen.setdefault(name, {}).setdefault(text, []).append(f"{block}:{path.name}")
    return {name: sorted(where for files in drawings.values() for where in files[:1])
            for name, drawings in seen.items() if len(drawings) > 1}


def test_one_drawing_for_each_cell_name():
    found = clashes({block: folder / "gds" for block, folder in FOLDERS.items()}, drawn_cells, "*.gds")
    assert not found, sorted(found)


def test_one_definition_for_each_subcircuit_name():
    found = clashes({block: folder / "netlist" for block, folder in FOLDERS.items()}, defined_cells, "*.spice")
    assert not found, sorted(found)


def test_both_blocks_read_into_one_layout_keep_their_drawings():
    """lcvco.gds and ringvco.gds read into one layout, each top cell the same, flat, as in its own file."""
    files = {"lcvco": FOLDERS["lcvco"] / "gds" / "lcvco.gds", "ringvco": FOLDERS["ringvco"] / "gds" / "ringvco.gds"}
    both = kdb.Layout()
    for path in files.values():
        if not path.is_file():
            raise BuildReadError(f"{path}: no such file")
        both.read(str(path))
    changed = []
    for top, path in files.items():
        alone = kdb.Layout()
        alone.read(str(path))
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            merged = both.find_layer(info)
            shapes = kdb.Region(alone.cell(top).begin_shapes_rec(index))
            if merged is None or not (shapes ^ kdb.Region(both.cell(top).begin_shapes_rec(merged))).is_empty():
                changed.append(f"{top} {info}")
    assert not changed, changed


# the readers and the comparison

def _gds(path, cells):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = layout.layer(8, 0)
    for name, width in cells.items():
        layout.create_cell(name).shapes(layer).insert(kdb.Box(0, 0, width, 1000))
    layout.write(str(path))


@pytest.mark.parametrize("widths", [(1000, 1010), (1010, 1000)])
def test_a_cell_drawn_differently_is_found(tmp_path, widths):
    for block, width in zip(("a", "b"), widths):
        (tmp_path / block).mkdir()
        _gds(tmp_path / block / "x.gds", {"shared": width, f"own_{block}": 500})
    found = clashes({"a": tmp_path / "a", "b": tmp_path / "b"}, drawn_cells, "*.gds")
    assert found == {"shared": ["a:x.gds", "b:x.gds"]}


def test_a_cell_drawn_the_same_is_no_clash(tmp_path):
    for block in ("a", "b"):
        (tmp_path / block).mkdir()
        _gds(tmp_path / block / "x.gds", {"shared": 1000})
    assert clashes({"a": tmp_path / "a", "b": tmp_path / "b"}, drawn_cells, "*.gds") == {}


def _placed(path, order, x):
    """A top cell with one instance of leaf at x; order is the order in which the file's cells are made."""
    layout = kdb.Layout()
    cells = {name: layout.create_cell(name) for name in order}
    cells["leaf"].shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    cells["top"].insert(kdb.CellInstArray(cells["leaf"].cell_index(), kdb.Trans(x, 0)))
    layout.write(str(path))


@pytest.mark.parametrize("order", [("top", "leaf", "other"), ("other", "leaf", "top")])
def test_instances_compare_by_name_and_place(tmp_path, order):
    for block, (names, x) in {"a": (("leaf", "top", "other"), 0), "b": (order, 0), "c": (order, 10)}.items():
        (tmp_path / block).mkdir()
        _placed(tmp_path / block / "x.gds", names, x)
    assert clashes({"a": tmp_path / "a", "b": tmp_path / "b"}, drawn_cells, "*.gds") == {}
    assert set(clashes({"a": tmp_path / "a", "c": tmp_path / "c"}, drawn_cells, "*.gds")) == {"top"}


def _netlist(path, body):
    path.write_text(f"* test\n.subckt shared A B\n{body}\n.ends\n")


@pytest.mark.parametrize("bodies", [("R1 A B 1k", "R1 A B 2k"), ("R1 A B 2k", "R1 A B 1k")])
def test_a_subcircuit_defined_differently_is_found(tmp_path, bodies):
    for block, body in zip(("a", "b"), bodies):
        (tmp_path / block).mkdir()
        _netlist(tmp_path / block / "x.spice", body)
    found = clashes({"a": tmp_path / "a", "b": tmp_path / "b"}, defined_cells, "*.spice")
    assert found == {"shared": ["a:x.spice", "b:x.spice"]}


def test_a_subcircuit_with_other_ports_is_found(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    _netlist(tmp_path / "a" / "x.spice", "R1 A B 1k")
    (tmp_path / "b" / "x.spice").write_text(".subckt shared A B C\nR1 A B 1k\n.ends\n")
    assert set(clashes({"a": tmp_path / "a", "b": tmp_path / "b"}, defined_cells, "*.spice")) == {"shared"}


@pytest.mark.parametrize("text", [".subckt shared A\nR1 A 0 1k\n", "R1 A 0 1k\n", ".ends\n",
                                  ".subckt one A\n.subckt two A\n.ends\n"])
def test_a_garbled_netlist_fails(tmp_path, text):
    (tmp_path / "x.spice").write_text(text)
    with pytest.raises(BuildReadError):
        defined_cells(tmp_path / "x.spice")


def test_an_empty_or_missing_build_fails(tmp_path):
    (tmp_path / "a").mkdir()
    with pytest.raises(BuildReadError, match="no \\*.gds"):
        clashes({"a": tmp_path / "a"}, drawn_cells, "*.gds")
    with pytest.raises(BuildReadError, match="no such file"):
        drawn_cells(tmp_path / "missing.gds")
    with pytest.raises(BuildReadError, match="no such file"):
        defined_cells(tmp_path / "missing.spice")
