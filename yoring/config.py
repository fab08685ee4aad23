"""The TOML files of the project: the sign-off configuration, its limits and the corner tables."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/yoring.toml"


class ConfigError(RuntimeError):
    pass


def read_toml(path, what="file"):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{what} {path} does not exist")
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def listed_cells(config=CONFIG):
    """Cells of the sign-off configuration's [library] list, in its order."""
    cells = read_toml(config, "configuration").get("library", {}).get("cells")
    if not cells:
        raise ConfigError(f"{config} lists no cells under [library]")
    return list(cells)
