import tempfile
from pathlib import Path


def crossings(session):
    for item in session.items:
        module = getattr(item, "module", None)
        if module is not None and module.__name__ == "test_logic_tran":
            return module.CROSSINGS
    return None


# the logic's five transistor runs take minutes, so they start as soon as they are collected
def pytest_collection_finish(session):
    runs = crossings(session)
    if runs is not None and runs.base is None:
        runs.start(Path(tempfile.mkdtemp(prefix="logic_tran_")))


def pytest_sessionfinish(session):
    runs = crossings(session)
    if runs is not None:
        runs.stop()
