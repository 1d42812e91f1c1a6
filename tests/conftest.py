import shutil
from pathlib import Path

import pytest

from caplib import kit

BUILT = Path(__file__).resolve().parents[1] / "build" / "kit"


@pytest.fixture(scope="session", autouse=True)
def kit_cache(tmp_path_factory):
    # One cache for the session, so each kit core is drawn once and nothing lands in build/. It starts
    # from the cores that make has drawn, which saves KLayout about three minutes on the block's devices.
    saved = kit.CACHE
    kit.CACHE = tmp_path_factory.mktemp("kit")
    for core in sorted(BUILT.glob("*.gds")) if BUILT.is_dir() else []:
        shutil.copy2(core, kit.CACHE / core.name)
    yield kit.CACHE
    kit.CACHE = saved
