# Shared test fixtures

import pytest


@pytest.fixture
def report(capsys):
    """Print a progress line straight to the terminal while a test runs."""
    def say(message):
        with capsys.disabled():
            print(f"\n    {message}", flush=True)
    return say
