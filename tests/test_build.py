# Case files and the build command

import pytest

from avegap import build


def test_missing_case_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        build.read_case(tmp_path / "npn_array_nx7.toml")


@pytest.mark.parametrize("text", ['cell = "x', 'primitive = "npn_array"', 'cell = 3\nprimitive = "npn_array"'])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "x.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        build.read_case(path)


def test_case_named_after_its_cell(tmp_path):
    path = tmp_path / "other.toml"
    path.write_text('cell = "npn_array_nx1"\nprimitive = "npn_array"\n')
    with pytest.raises(ValueError, match="named after"):
        build.read_case(path)


def test_unknown_primitive_fails(tech):
    with pytest.raises(ValueError, match="no primitive"):
        build.make({"cell": "x", "primitive": "spiral"}, tech)


def test_build_writes_gds(tmp_path, capsys):
    assert build.main(["tests/cases/npn_array_nx1.toml", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "npn_array_nx1.gds").stat().st_size > 10000
    assert "npn_array_nx1" in capsys.readouterr().out


@pytest.mark.parametrize("table, message", [
    ("[parameters]\nny = 2\n", "npn_array has no parameter ny; it takes nx, grid"),
    ("parameters = 3\n", "parameters must be a table, not 3"),
    ("[parameters]\nnx = 1.5\n", "nx must be a whole number of emitters from 1 to 8, not 1.5"),
    ("[parameters]\nnx = 9\n", "nx must be a whole number of emitters from 1 to 8, not 9"),
    ("[parameters]\nnx = \"2\"\n", "nx must be a whole number of emitters from 1 to 8, not '2'"),
    ("[parameters]\ngrid = 4\n", "grid must be 3 or 6 units a side, not 4"),
    ("[parameters]\ngrid = 6.5\n", "grid must be 3 or 6 units a side, not 6.5"),
    ("[parameters]\ngrid = true\n", "grid must be 3 or 6 units a side, not True"),
])
def test_bad_parameters_name_file_and_parameter(tmp_path, capsys, table, message):
    path = tmp_path / "npn_array_nx3.toml"
    path.write_text(f'cell = "npn_array_nx3"\nprimitive = "npn_array"\n{table}')
    with pytest.raises(ValueError, match=f"^{path}: "):
        build.read_case(path)
    assert build.main([str(path), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.strip() == f"error: {path}: {message}"


def test_edge_sizes_are_accepted(tmp_path):
    for nx in (1, 8):
        path = tmp_path / f"npn_array_nx{nx}.toml"
        path.write_text(f'cell = "npn_array_nx{nx}"\nprimitive = "npn_array"\n[parameters]\nnx = {nx}\n')
        assert build.read_case(path)["parameters"]["nx"] == nx
