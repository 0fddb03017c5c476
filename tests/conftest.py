import pytest


# signoff gives every bench its corner's process; the deck builders need it
@pytest.fixture(autouse=True)
def signoff_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
