from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
PENDING = TESTS.parent / "signoff" / "pending"


def pending_misses(text):
    """the pytest rows of a pending list, as item name and reason"""
    misses = {}
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if not key.startswith("tests:test_"):
            continue

        name = key.removeprefix("tests:")
        reason = words[1].strip() if len(words) > 1 else ""
        if not reason:
            raise ValueError(f"line {count}: {key} gives no reason")
        if name in misses:
            raise ValueError(f"line {count}: {key} is listed twice")
        misses[name] = reason
    return misses


# a row is stale only when every test was collected; a narrower selection
# (a file, a node id, --lf) leaves rows for items it never saw
def whole_run(session, config):
    if session.testsfailed or config.getoption("lf", False):
        return False
    for argument in config.args:
        if "::" in argument:
            return False
        path = (config.invocation_params.dir / argument).resolve()
        if not (path.is_dir() and (path == TESTS or path in TESTS.parents)):
            return False
    return True


# run before -k and --deselect drop items, so that a deselected miss is
# not taken for a stale row
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    if not PENDING.is_file():
        raise pytest.UsageError(f"{PENDING} is missing: the known misses cannot be read")
    try:
        misses = pending_misses(PENDING.read_text())
    except ValueError as error:
        raise pytest.UsageError(f"{PENDING}: {error}") from None

    for item in items:
        if item.name in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=misses[item.name]))

    if whole_run(session, config):
        stale = sorted(set(misses) - {item.name for item in items})
        if stale:
            rows = ", ".join(f"tests:{name}" for name in stale)
            raise pytest.UsageError(f"{PENDING}: no test is named by {rows}")
