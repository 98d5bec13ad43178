import pytest

import converge


def test_refine_generated_card():
    card = converge.refine_tran(".tran 0.1n 305.0n 0 1n uic", 0.04e-9)
    assert card == ".tran 4e-11 3.05e-07 0 4e-11 uic"


def test_refine_control_card():
    assert converge.refine_tran("tran 1p 8n", 0.2e-12) == "tran 2e-13 8e-09 0 2e-13"
    # a print step already below the new maximum step is kept
    assert converge.refine_tran("tran 1p 12n", 5e-12) == "tran 1e-12 1.2e-08 0 5e-12"


def test_refine_refuses_coarser_or_garbled_cards():
    with pytest.raises(converge.ConvergeError):
        converge.refine_tran(".tran 0.1n 305n 0 0.01n", 0.04e-9)
    with pytest.raises(converge.ConvergeError):
        converge.refine_tran(".tran 0.1n", 0.04e-9)
    with pytest.raises(converge.ConvergeError):
        converge.refine_tran(".tran 0.1x 300n", 0.04e-9)


def test_refine_file_finds_exactly_one_card():
    assert converge.refine_file("* transient below\nv1 a 0 1\n", 1e-12) is None
    text = converge.refine_file("v1 a 0 1\n.control\ntran 5p 12n\n.endc\n", 1e-12)
    assert "tran 1e-12 1.2e-08 0 1e-12" in text.splitlines()
    with pytest.raises(converge.ConvergeError):
        converge.refine_file("tran 1p 2n\ntran 1p 4n\n", 1e-12)


CONFIG = """include = "signoff/sigtag.limits.toml"

[spice]
init = ["set num_threads=1"]
options = "klu"

[[bench]]
name = "search"
deck = "benches/search.sp"
minutes = 30

[[bench]]
name = "macro"
deck = "benches/macro.sp"
minutes = 30
"""


def test_variant_config_sets_gear_and_moves_only_the_named_decks():
    text = converge.variant_config(CONFIG, {"search": "build/converge/benches/search.sp"})
    assert 'options = "klu method=gear"' in text
    assert 'deck = "build/converge/benches/search.sp"' in text
    assert 'deck = "benches/macro.sp"' in text
    assert text.count(f"minutes = {30 * converge.MINUTES_FACTOR}") == 1


def test_variant_config_replaces_a_set_method():
    text = converge.variant_config(CONFIG.replace('"klu"', '"klu method=trap reltol=1e-4"'), {})
    assert 'options = "klu reltol=1e-4 method=gear"' in text


def test_variant_config_refuses_an_unknown_bench():
    with pytest.raises(converge.ConvergeError):
        converge.variant_config(CONFIG, {"energy": "build/converge/benches/energy.sp"})


def run_folder(root, name, log):
    folder = root / name
    (folder / "spec" / "search" / "tt").mkdir(parents=True)
    (folder / "spec" / "search" / "tt" / "post.log").write_text(log)
    return folder


@pytest.mark.parametrize("ci, fine, agreed", [
    (0.100, 0.115, True), (0.115, 0.100, True), (0.100, 0.125, False), (0.125, 0.100, False)])
def test_compare_holds_the_difference_to_20_ps_either_way(tmp_path, ci, fine, agreed):
    ci_folder = run_folder(tmp_path, "ci", f"settle_ns = 2.000\nsetup_ns = {ci:.3f}\n")
    fine_folder = run_folder(tmp_path, "fine", f"settle_ns = 2.000\nsetup_ns = {fine:.3f}\n")
    rows, result = converge.compare(ci_folder, fine_folder, ["search.setup_ns", "search.settle_ns"])
    assert result is agreed
    assert f"{(fine - ci) * 1e3:+.1f}" in rows[0]
    assert "+0.0" in rows[1]


def test_compare_fails_on_a_missing_figure_or_run(tmp_path):
    ci_folder = run_folder(tmp_path, "ci", "setup_ns = 0.100\n")
    fine_folder = run_folder(tmp_path, "fine", "setup_ns = garbled\n")
    with pytest.raises(converge.ConvergeError):
        converge.compare(ci_folder, fine_folder, ["search.setup_ns"])
    with pytest.raises(converge.ConvergeError):
        converge.compare(ci_folder, tmp_path / "none", ["search.setup_ns"])
    assert converge.main(["compare", str(ci_folder), str(fine_folder), "search.setup_ns"]) == 1
