import pytest

from caplib import kit


@pytest.fixture(scope="session", autouse=True)
def kit_cache(tmp_path_factory):
    # One cache for the session, so each kit core is drawn once and nothing lands in build/.
    saved = kit.CACHE
    kit.CACHE = tmp_path_factory.mktemp("kit")
    yield kit.CACHE
    kit.CACHE = saved
