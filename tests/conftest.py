import pytest


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """Stand-in $SIGNOFF_HEADER and $SIGNOFF_NETLIST for the deck writers."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    return tmp_path
