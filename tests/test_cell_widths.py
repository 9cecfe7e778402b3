from pathlib import Path

import pytest

from arden.build import devices_of
from arden.cells import cell_modules
from arden.layout.canvas import DrawError
from arden.layout.contacts import contact_stack
from arden.layout.geometry import Geometry
from arden.layout.rules import kit_rules
from arden.layout.template import build_template

ROOT = Path(__file__).resolve().parent.parent
RULES = kit_rules()
GEOMETRY = Geometry(RULES, build_template(RULES))
DRAWN = [name for name, module in cell_modules().items() if not getattr(module, "TAP", False)]


def drawable(device):
    """The generator's own refusals: a width off the grid or over the row, and an active too narrow for a
    contact."""
    GEOMETRY.width(device)
    contact_stack(RULES, 0.0, device.width)


@pytest.mark.parametrize("name", DRAWN)
def test_every_schematic_width_is_one_the_generator_draws(name):
    for device in devices_of(cell_modules()[name].schematic()):
        drawable(device)


def test_narrow_and_wide_devices_are_refused():
    from arden.layout.stick import Device
    with pytest.raises(DrawError, match="takes no contact"):
        drawable(Device("nb", "n", "y", "a", "VSS", 0.15, 0.13))
    with pytest.raises(DrawError, match="exceeds the row"):
        drawable(Device("nw", "n", "y", "a", "VSS", 1.2, 0.13))
    drawable(Device("nc", "n", "y", "a", "VSS", 0.3, 0.13))
