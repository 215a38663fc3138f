"""Circuit families of the library"""

from urmux import template as t


def parameters(family, given, defaults):
    """Merge given parameters over a family's defaults, refusing unknown or garbled ones."""
    if not isinstance(given, dict):
        raise t.TemplateError(f"{family}: parameters must be a table, not {given!r}")
    unknown = sorted(set(given) - set(defaults))
    if unknown:
        raise t.TemplateError(f"{family}: unknown parameter {', '.join(unknown)}")
    merged = {}
    for key, default in defaults.items():
        value = given.get(key, default)
        if isinstance(default, dict):
            merged[key] = parameters(f"{family}.{key}", value, default)
            continue
        if isinstance(default, float):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise t.TemplateError(f"{family}: {key} must be a positive length in um, not {value!r}")
            value = t.nm(float(value))
            if value % t.GRID:
                raise t.TemplateError(f"{family}: {key} = {value} nm is off the {t.GRID} nm grid")
        elif isinstance(default, int):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise t.TemplateError(f"{family}: {key} must be a positive whole number, not {value!r}")
        elif isinstance(default, str):
            if not isinstance(value, str) or not value.isidentifier():
                raise t.TemplateError(f"{family}: {key} must be a name, not {value!r}")
        merged[key] = value
    return merged
