"""Reading of the extracted figures that the sizing is checked against"""
import pytest

from mesta import extracted

GOOD = ("Not a sign-off. Extracted netlists\n"
        "gm tt: gm_us=77.737, gout_us=1.0141, idd_ua=200.22, gm_lin_err_pct=5.7783, q_intrinsic=25.553, gm_phase_deg=-0.3\n")


def test_a_bench_line_is_read():
    figures = extracted.parse(GOOD, "gm")
    assert figures == {"gm_us": 77.737, "gout_us": 1.0141, "idd_ua": 200.22, "gm_lin_err_pct": 5.7783, "q_intrinsic": 25.553}


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    (GOOD + GOOD, "2 lines"),
    (GOOD.replace("gm_us=77.737", "gm_us=seventy"), "cannot read"),
    (GOOD.replace("q_intrinsic=25.553, ", ""), "no q_intrinsic"),
    (GOOD.replace("gm tt:", "gm ss_hot:"), "0 lines"),
])
def test_a_missing_or_garbled_reading_fails(text, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.parse(text, "gm")


def test_the_written_file_reads_back(tmp_path):
    from tests.test_sizing import extracted_figures
    path = tmp_path / "figures.csv"
    figures = {"int_loss_pct": 1.2345, "int_exc_deg": 0.5}
    extracted.write(figures, path, "abc1234")
    assert extracted_figures(path) == figures
    assert "python3 -m mesta.extracted" in path.read_text().splitlines()[0]
