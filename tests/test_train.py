"""Training in Icarus on each corner's front-end case reaches 0.8 of the reference eye."""

import pytest

from pufir.frontend import FrontEnd
from pufir.train import train


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_training_reaches_the_reference_eye(corner):
    front_end = FrontEnd.from_case(corner)
    result = train(front_end)
    ratio = front_end.eye_height(result.codes.weights) / front_end.reference()["height"]
    print(f"{corner}: {result.status} after {result.word_cycles} word cycles, weights {result.codes.weights}, "
          f"eye ratio {ratio:.3f}")
    assert result.status == "done"
    assert ratio >= 0.8
