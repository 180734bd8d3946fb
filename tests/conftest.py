"""Shared fixtures"""
import pytest

from reiterativesizer import sizer
from reiterativesizer.spec import load as load_spec
from spec_copies import SPEC


@pytest.fixture(scope="session")
def context():
    print("loading the tables of every corner")
    return sizer.Context()


@pytest.fixture(scope="session")
def spec():
    return load_spec(SPEC)
