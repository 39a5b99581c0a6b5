"""Floorplan lengths of the macro's long nets and their estimated wire capacitance."""

# bitcell pitch, um
CELL_X = 2.6
CELL_Y = 2.0
ROWS = COLUMNS = 16
ARRAY_X = COLUMNS * CELL_X
ARRAY_Y = ROWS * CELL_Y

# periphery, um
ROW_STRIP_X = 24.0       # decoder, word-line drivers, row latches, switches and detectors, left of the array
COLUMN_STRIP_Y = 16.0    # precharge, write driver, sense amplifier, output latch and data register, below
CORNER = 12.0            # clock buffers, address and we registers and the timer, bottom left

# A minimum-width line between neighbours at minimum space on Metal2 or Metal3. The process
# specification gives 68 aF/um2 to the metal above and below (0.2 um of width, 27 aF/um) but no
# side-wall figure; the side walls to both neighbours add about 0.16 fF/um at 0.21 um spacing.
# The PDK's OpenROAD platform correlates its signal wires at 0.17 fF/um.
FF_PER_UM = 0.2


def wire(net, length_um, metal, node="vss"):
    """An estimated wire capacitor, named after its net."""
    safe = net.replace(".", "_")
    return f"cwire_{safe} {net} {node} {FF_PER_UM * length_um:.2f}f  $ {length_um:.0f} um of {metal}"
