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


def read_netlist(text):
    """{subcircuit: (ports, [(instance, nets, model, params)])} of a hand-written netlist, with
    continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            params = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            plain = [word for word in words[1:] if "=" not in word]
            cells[current][1].append((words[0], plain[:-1], plain[-1], params))
    return cells


def flatten(cells, name, nets=None, path=""):
    """Every kit device under a subcircuit, as (path, nets, model, params), with the nets named as in
    the subcircuit itself."""
    ports, instances = cells[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for instance, connections, model, params in instances:
        local = [nets.get(net, f"{path}{net}") for net in connections]
        if model in cells:
            inner_ports = cells[model][0]
            assert len(inner_ports) == len(local), f"{instance} of {model}"
            devices += flatten(cells, model, dict(zip(inner_ports, local)), f"{path}{instance}.")
        else:
            devices.append((f"{path}{instance}", local, model, params))
    return devices
