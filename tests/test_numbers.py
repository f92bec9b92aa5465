"""Number reader shared by the logic benches and the datasheet generators."""

import pytest

from ermlc.numbers import finite


class ReadError(ValueError):
    pass


def test_reads_signed_and_exponent_forms():
    assert finite("-0.166", "hold slack") == pytest.approx(-0.166)
    assert finite("2.4428e9", "frequency") == pytest.approx(2.4428e9)


@pytest.mark.parametrize("text", ["", "1.2.3", "12 ns", "O.5"])
def test_garbled_text_raises_the_given_error(text):
    with pytest.raises(ReadError, match="not a number"):
        finite(text, "slack", ReadError)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_raises(text):
    with pytest.raises(ReadError, match="not finite"):
        finite(text, "slack", ReadError)
