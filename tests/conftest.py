"""Shared fixtures: the kits by hayfet's names, and a build folder per test."""

import pytest

from hayfet import kits

KIT_NAMES = ["sky130", "ihp"]


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)
