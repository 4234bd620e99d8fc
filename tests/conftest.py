import pytest

from galena_tank import paths


# an entry point run with --build moves the module's folder, so every test starts from the default
@pytest.fixture(autouse=True)
def default_build_folder():
    paths.use(paths.DEFAULT)
    yield
    paths.use(paths.DEFAULT)
