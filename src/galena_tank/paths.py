"""Where a build's files lie: build/ for design/lcvco.yaml, or a variant's own folder."""
import os

DEFAULT = "build"

_folder = DEFAULT


def use(folder):
    """Every later path names this build folder; entry points call it with their --build."""
    global _folder
    if not folder:
        raise ValueError("the build folder is empty")
    _folder = folder


def folder():
    return _folder


def build(*parts):
    return os.path.join(_folder, *parts)


def add_argument(parser):
    parser.add_argument("--build", default=DEFAULT, help="build folder read and written (default build)")
