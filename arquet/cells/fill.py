from arquet.cells.static import SUPPLY_PORTS
from arquet.circuit import Cell

SITES = (1, 2, 4, 8)


def fill(sites):
    return Cell(f"arq_fill_{sites}", list(SUPPLY_PORTS), width_sites=sites,
                about=f"rails, NWell and pSD across {sites} site{'s' if sites > 1 else ''}, with no device")
