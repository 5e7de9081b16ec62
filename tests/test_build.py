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
