"""Printed coefficients of the loop paper"""
import pytest
import sympy as sp

from mesta.loop import printed

EXPECTED_DISAGREEMENTS = [
    "Equation (6), right-hand side",
    "Equation (8)",
    "Equation (11), right-hand side",
    "Equation (12), right-hand side",
    "Equation (13)",
    "Equation (14)",
    "Table I, second-order lowpass, NRZ",
    "Table I, second-order lowpass, RZ",
    "Table I, second-order bandpass, NRZ",
    "Table I, second-order bandpass, RZ",
    "Table I, second-order bandpass with one digital delay, RZ",
    "Table I, general second-order bandpass, H(z)",
    "Equation (19), second line",
    "Equation (21)",
]


@pytest.fixture(scope="module")
def text():
    print("rendering the printed coefficients")
    return printed.render()


@pytest.fixture(scope="module")
def gain():
    return printed.signal_gain()


def test_committed_document_is_current(text):
    assert printed.DOCUMENT.read_text() == text, f"stale document; run {printed.COMMAND}"


def test_document_says_it_is_generated(text):
    head = "\n".join(text.splitlines()[:3])
    assert "generated" in head and printed.COMMAND in head


def test_disagreements_are_the_known_ones(gain):
    found = [item.where for item in printed.findings(gain[1]) if not item.agrees]
    assert found == EXPECTED_DISAGREEMENTS


def test_every_disagreement_has_a_recomputed_form(gain):
    for item in printed.findings(gain[1]):
        if not item.agrees:
            assert item.recomputed and item.difference and item.cause


def test_signal_gain_at_f0_is_pi_over_2_root_2(gain):
    limit, magnitude, worst = gain
    print(f"F_aa(f0) = {limit}, |F_aa(f0)| = {magnitude}, numerical spread {worst:.2e}")
    assert sp.simplify(magnitude - sp.pi / (2 * sp.sqrt(2))) == 0
    assert abs(complex(limit)) == pytest.approx(1.1107207345395915, rel=1e-12)
    assert worst < 1e-6


def test_wrong_recomputed_form_is_refused():
    reference = printed.loop_filter(printed.LOOPS[printed.BANDPASS], "nrz")
    with pytest.raises(printed.PrintedError, match="does not match its reference"):
        printed.compare("test", "(-(pi/(4 T)) s + (1/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)", reference,
                        recomputed="((pi/(4 T)) s + (1/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)",
                        difference="sign")


def test_unexplained_disagreement_is_refused():
    reference = printed.loop_filter(printed.LOOPS[printed.BANDPASS], "nrz")
    with pytest.raises(printed.PrintedError, match="no difference"):
        printed.compare("test", "((pi/(4 T)) s + (1/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)", reference,
                        recomputed="(-(pi/(4 T)) s + (1/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)")


def test_stale_explanation_is_refused():
    reference = printed.loop_filter(printed.LOOPS[printed.BANDPASS], "nrz")
    with pytest.raises(printed.PrintedError, match="stale"):
        printed.compare("test", "(-(pi/(4 T)) s + (1/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)", reference,
                        difference="sign")


@pytest.mark.parametrize("tolerance, agrees", [(2e-4, True), (5e-5, False)])
def test_printed_decimals_just_inside_and_past_their_tolerance(tolerance, agrees):
    # 2.414 against 1 + sqrt(2) differs by 8.8e-5 of the coefficient
    reference = printed.loop_filter(printed.LOOPS[printed.DELAYED], "rz", 1)
    finding = printed.compare(
        "test", "((pi/(4 T)) s + (2.414/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)", reference,
        recomputed="((pi/(4 T)) s + ((1 + sqrt(2))/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)",
        tolerance=tolerance, difference="" if agrees else "rounding")
    assert finding.agrees is agrees


def test_garbled_form_fails():
    with pytest.raises(printed.PrintedError, match="cannot read"):
        printed.parse("(pi/(4 T) s + ")


def test_check_option_reports_a_stale_file(tmp_path, monkeypatch, text):
    monkeypatch.setattr(printed, "render", lambda: text)
    stale = tmp_path / "printed_coefficients.md"
    stale.write_text(text.replace("1.11", "1.12"))
    assert printed.main(["--output", str(stale), "--check"]) == 1
    assert printed.main(["--output", str(tmp_path / "missing.md"), "--check"]) == 1
    stale.write_text(text)
    assert printed.main(["--output", str(stale), "--check"]) == 0
