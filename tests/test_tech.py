# Kit file readers

import shutil

import pytest

from avegap import tech as kit


def fake_kit(tmp_path, rules=None, layers=None):
    """A kit folder with the real files, or with the text given instead."""
    real = kit.kit_root()
    root = tmp_path / kit.KIT
    for name, text in ((kit.RULES_FILE, rules), (kit.LAYERS_FILE, layers)):
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if text is None:
            shutil.copy(real / name, target)
        elif text is not False:
            target.write_text(text)
    return tmp_path


def test_reads_the_kit(tech):
    print("rules", len(tech.rules), "layers", len(tech.layers))
    assert tech.layer("Activ.drawing") == (1, 0)
    assert tech.layer("Metal4.text") == (50, 25)
    assert tech.rule("Cnt_a") == 0.16
    assert tech.rule("Gat_a3") == 0.45
    assert tech.grid == 0.005


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Tech(kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.Tech()


def test_copied_files_read(tmp_path):
    copy = kit.Tech(pdk_root=fake_kit(tmp_path))
    assert copy.rule("Act_b") == 0.21


@pytest.mark.parametrize("missing", ["rules", "layers"])
def test_missing_file_fails(tmp_path, missing):
    root = fake_kit(tmp_path, **{missing: False})
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.Tech(pdk_root=root)


@pytest.mark.parametrize("text", ['{"drc_rules": {"grid": 0.005,', '{"rules": {}}', '{"drc_rules": {}}', '{"drc_rules": {"M1_a": 0.16}}'])
def test_garbled_rule_file_fails(tmp_path, text):
    with pytest.raises(kit.KitError):
        kit.Tech(pdk_root=fake_kit(tmp_path, rules=text))


@pytest.mark.parametrize("text", ["<layer-properties><properties>", "<layer-properties></layer-properties>",
                                  "<layer-properties><properties><name>Activ.drawing</name><source>one/0</source></properties></layer-properties>"])
def test_garbled_layer_file_fails(tmp_path, text):
    with pytest.raises(kit.KitError):
        kit.Tech(pdk_root=fake_kit(tmp_path, layers=text))


def test_unknown_names_fail(tech):
    with pytest.raises(kit.KitError, match="no rule"):
        tech.rule("M1_zz")
    with pytest.raises(kit.KitError, match="no layer"):
        tech.layer("Metal9.drawing")


def test_snap_rounds_onto_the_grid(tech):
    assert tech.snap(0.2101) == 0.215
    assert tech.snap(0.2101, up=False) == 0.21
    assert tech.snap(0.21) == 0.21
