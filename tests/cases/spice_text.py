import re


def parse_subckt(text):
    """(name, ports, [(nets, model, params)]) of a generated subcircuit."""
    lines = [line for line in text.splitlines() if line.strip()]
    head = lines[0].split()
    assert head[0] == ".subckt" and lines[-1].split()[0] == ".ends"
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices.append((plain[:-1], plain[-1], {key: float(value) for key, value in params.items()}))
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    return head[1], head[2:], devices
