from dataclasses import dataclass
from pathlib import Path

from .errors import DesignError


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple  # (name, nets, cell) of each X line; other elements are refused
    parameters: tuple = ()  # {name: value} of each X line, in the same order

    def sizes(self, instance):
        """(w, l) of a device instance, as numbers."""
        names = [name for name, _, _ in self.instances]
        if instance not in names:
            raise DesignError(f"subcircuit {self.name} has no instance {instance}")
        values = self.parameters[names.index(instance)]
        try:
            return float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise DesignError(f"{self.name}: {instance} has no numeric w and l") from None


def read_subcircuits(path):
    """{name: Subcircuit} of a SPICE file, continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise DesignError(f"can't read {path}: {problem}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DesignError(f"{path} line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    found, current = {}, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        where = f"{path} line {number}"
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise DesignError(f"{where}: a subcircuit inside another, or without a name")
            current = (words[1], tuple(words[2:]), [], [])
        elif keyword == ".ends":
            if not current:
                raise DesignError(f"{where}: .ends outside a subcircuit")
            name, ports, instances, parameters = current
            if name in found:
                raise DesignError(f"{where}: subcircuit {name} is defined twice")
            found[name] = Subcircuit(name, ports, tuple(instances), tuple(parameters))
            current = None
        elif current:
            if keyword[0] != "x" or len(words) < 3:
                raise DesignError(f"{where}: can't read '{line}' as a subcircuit instance")
            plain = [word for word in words[1:] if "=" not in word]
            current[2].append((words[0], tuple(plain[:-1]), plain[-1]))
            current[3].append(dict(word.lower().split("=", 1) for word in words[1:] if "=" in word))
    if current:
        raise DesignError(f"{path}: subcircuit {current[0]} has no .ends")
    return found
