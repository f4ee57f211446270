"""Load the spec (spec.yaml) and the design parameters (design.yaml), both checked on loading by
gapass.validate, so every entry point refuses a bad file before any tool runs.

The files are the repository root's spec.yaml and design.yaml; the environment variables
GAPASS_SPEC and GAPASS_DESIGN point the loaders at other files (tests use them for faulty copies)."""
import os
from pathlib import Path
import yaml

ROOT = Path(__file__).resolve().parent.parent


class SpecError(ValueError):
    pass


def spec_path():
    return Path(os.environ.get("GAPASS_SPEC") or ROOT / "spec.yaml")


def design_path():
    return Path(os.environ.get("GAPASS_DESIGN") or ROOT / "design.yaml")


def shown(path):
    """The name a message gives a file: relative to the repository when it lies in it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_yaml(path):
    """A YAML file's content; a missing or unparsable file is a one-line SpecError."""
    try:
        return yaml.safe_load(Path(path).read_text())
    except OSError as e:
        raise SpecError(f"{shown(path)}: cannot be read: {e.strerror}") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise SpecError(f"{shown(path)}: not valid YAML{where}: {getattr(e, 'problem', None) or e}") from None


def load_spec(path=None):
    from .validate import validate_spec   # here, not at the top: validate imports this module
    path = Path(path or spec_path())
    spec = read_yaml(path)
    validate_spec(spec, path)
    return spec


def load_design(size, path=None):
    from .validate import validate_design
    path = Path(path or design_path())
    table = read_yaml(path)
    validate_design(size, table, load_spec(), path)
    return table[size]


def default_size():
    return next(k for k, v in load_spec()["sizes"].items() if v.get("default"))


def corner_id(c):
    """Canonical name of a PVT corner, e.g. ff_bcs_typ_125C_1.32V (mos, res, cap, temp, VIN)."""
    sec = lambda s: s.split("_", 1)[1] if "_" in s else s
    return f"{sec(c['mos'])}_{sec(c['res'])}_{sec(c['cap'])}_{int(c['temp_c'])}C_{float(c['vin']):.2f}V"
