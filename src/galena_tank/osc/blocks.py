"""What the shared oscillator code needs to know of a block, and the block that a command works on."""
import importlib
import os
from dataclasses import dataclass

from .. import paths
from .ngspice import BENCH

CODES = 16
CENTRE_CODE = 7
PORTS = ("VDD", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "OUTP", "OUTN")
DEFAULT = "lcvco"

# the kick is a 90 ps pulse across the tank that leaves about this much on its capacitance
KICK_V = 0.5
KICK_S = 90e-12


class BlockError(RuntimeError):
    """No such block, or its description does not hold together."""


@dataclass(frozen=True)
class Block:
    """An oscillator with the common ports (a 4-bit code on B0 to B3) and a VTUNE input.

    netlist and includes lie in the build folder, each given as its parts (("merged", "lcvco.spice")).
    tank is the differential capacitance across OUTP and OUTN, which sizes the phase-noise bench's kick.
    """
    name: str
    limits: str
    netlist: tuple
    tank: float
    includes: tuple = ()
    benches: str = ""
    ports: tuple = PORTS
    centre_code: int = CENTRE_CODE
    target_hz: float = 2.4e9

    def __post_init__(self):
        if not self.benches:
            object.__setattr__(self, "benches", os.path.join(BENCH, self.name))
        if self.ports != PORTS:
            raise BlockError(f"{self.name}: ports {' '.join(self.ports)}, the shared benches drive {' '.join(PORTS)}")
        if not 0 <= self.centre_code < CODES:
            raise BlockError(f"{self.name}: centre code {self.centre_code} is not a 4-bit code")

    def netlist_path(self):
        return paths.build(*self.netlist)

    def include_paths(self):
        return [paths.build(*parts) for parts in self.includes]

    def bench(self, name):
        return os.path.join(self.benches, name)

    def nodes(self):
        """The benches' nets on the ports in order, with VSS on ground."""
        return " ".join("0" if port == "VSS" else port.lower() for port in self.ports)

    def instance(self):
        return f"Xdut {self.nodes()} {self.name}"

    def kick(self):
        """Amplitude in A of the kick pulse."""
        return KICK_V * self.tank / KICK_S


_current = DEFAULT


def load(name):
    """A block's description, from the module galena_tank.NAME.description."""
    try:
        module = importlib.import_module(f"galena_tank.{name}.description")
    except ModuleNotFoundError as error:
        if error.name not in (f"galena_tank.{name}", f"galena_tank.{name}.description"):
            raise
        raise BlockError(f"no block {name}: galena_tank.{name}.description is missing") from None
    return module.BLOCK


def use(name):
    """Every later call without a block of its own works on this one; entry points call it with their --block."""
    global _current
    load(name)
    _current = name


def current():
    return load(_current)


def add_argument(parser):
    parser.add_argument("--block", default=DEFAULT, help=f"oscillator worked on (default {DEFAULT})")
