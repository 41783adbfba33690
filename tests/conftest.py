import pytest

from magic_batch import run_script


@pytest.fixture
def magic(tmp_path):
    def run(body):
        return run_script(body, tmp_path)
    return run
