"""The library's views: LEF, Liberty, Verilog and CDL, their gates and read-backs.

    python -m quorumcells.views all           # write build/lib/, then run every gate and read-back
    python -m quorumcells.views lef | liberty --corner C | verilog | cdl
    python -m quorumcells.views check-lef FILE | check-liberty FILE | readback

Inputs come from the build folder (build/cells/<cell>/): the GDS and the pins
sidecar (LEF), the characterisation JSON (Liberty), the CDL (CDL, Verilog port
order). A missing input is an error, never a skipped cell.
"""


class ViewError(RuntimeError):
    """A view cannot be written or fails its gate."""
