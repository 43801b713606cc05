from collections import Counter
from pathlib import Path

import pytest

from spice_text import read_netlist

NETLIST = Path("netlist/sensor.spice")
ALLOWED = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt",
           "sky130_fd_pr__res_high_po_0p35"}


def shared_nets(ports, devices):
    """Nets that join exactly two diffusions and nothing else, the inner nodes of a stack, which the
    layout draws as one shared diffusion."""
    diffusion, other = Counter(), Counter()
    for _, nets, model, _ in devices:
        if "fet" in model:
            diffusion.update((nets[0], nets[2]))
            other.update((nets[1], nets[3]))
        else:
            other.update(nets)
    return {net for net, count in diffusion.items() if count == 2 and not other[net] and net not in ports}


def estimate(width, shared):
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (area / 2, perimeter / 2) if shared else (area, perimeter)


def diffusion_errors(text):
    """Each MOS instance whose ad, as, pd or ps is missing or differs from the usual estimate."""
    errors = []
    for cell, (ports, devices) in read_netlist(text).items():
        shared = shared_nets(ports, devices)
        for name, nets, model, params in devices:
            if "fet" not in model:
                continue
            for (area, perimeter), net in (((params.get("ad"), params.get("pd")), nets[0]),
                                           ((params.get("as"), params.get("ps")), nets[2])):
                want = estimate(params["w"], net in shared)
                if area is None or perimeter is None or abs(area - want[0]) > 1e-3 or abs(perimeter - want[1]) > 1e-3:
                    errors.append(f"{cell}.{name} on {net}")
    return errors


# THE NETLIST
def test_every_device_of_the_sensor_carries_its_diffusion_estimate():
    assert diffusion_errors(NETLIST.read_text()) == []


def test_the_sensor_uses_only_the_listed_devices():
    models = {model for _, devices in read_netlist(NETLIST.read_text()).values() for _, _, model, _ in devices
              if model.startswith("sky130_fd_pr__")}
    assert models <= ALLOWED
    assert "res_xhigh" not in NETLIST.read_text()


# THE CHECK ITSELF
GOOD = """.subckt stack A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
xb mid A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
"""


def test_a_stack_with_its_estimate_passes():
    assert diffusion_errors(GOOD) == []


@pytest.mark.parametrize("old, new", [
    (" ad=0.29 as=0.29 pd=2.58 ps=2.58", ""),                       # no diffusion at all
    ("as=0.145 pd=2.58", "as=0.29 pd=2.58"),                          # a shared diffusion counted whole
    ("ad=0.29 as=0.29 pd=2.58", "ad=0.3 as=0.29 pd=2.58"),            # just past the estimate's rounding
    ("ad=0.145 as=0.29 pd=1.29", "ad=0.145 as=0.29"),                 # a perimeter missing
])
def test_a_wrong_or_missing_estimate_fails(old, new):
    assert diffusion_errors(GOOD.replace(old, new, 1))
