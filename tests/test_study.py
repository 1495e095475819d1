from types import SimpleNamespace

import pytest

from classquare import study
from classquare.cells import squarer

from .conftest import ROOT


def fake(values):
    trials = [SimpleNamespace(number=index, value=value, user_attrs={"values": {"n3": index}, "supply_ua": 14.0})
              for index, value in enumerate(values)]
    best = min(trials, key=lambda trial: trial.value)
    return SimpleNamespace(trials=trials, best_trial=best, best_value=best.value)


@pytest.mark.parametrize("values, target, reached", [
    ([0.9, 0.4, 0.3], 0.4, 2),
    ([0.3, 0.4, 0.9], 0.4, 1),
    ([0.9, 0.41, 0.5], 0.4, None),
])
def test_trials_to_reach_a_target(values, target, reached):
    assert study.first_reaching(fake(values), target) == reached


@pytest.mark.parametrize("values", [[0.6, 12.0, 0.2], [0.2, 12.0, 0.6]])
def test_summary_takes_the_best_trial_and_counts_the_kept(values):
    found = study.summary(fake(values))
    assert found["value"] == 0.2 and found["trial"] == values.index(0.2)
    assert found["kept"] == 2 and found["count"] == 3


def test_a_study_with_no_trial_in_the_constraints_says_so():
    assert study.figure(squarer.PENALTY + 0.5) == "no trial kept the constraints"
    assert study.figure(squarer.PENALTY - 0.001) != "no trial kept the constraints"


def test_every_source_of_a_study_exists():
    for path in study.SOURCES:
        assert (ROOT / path).is_file(), path
