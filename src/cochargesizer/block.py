"""Where the views of a block lie: its sources in blocks/NAME, its outputs in build/NAME."""

from dataclasses import dataclass
from pathlib import Path

# the front-end is the default block of every subcommand
DEFAULT = "blocks/pixel_fe"


@dataclass(frozen=True)
class Block:
    folder: Path

    @classmethod
    def at(cls, folder=DEFAULT):
        return cls(Path(folder))

    @property
    def name(self):
        return self.folder.name

    @property
    def sizes(self):
        return self.folder / "sizes.toml"

    @property
    def template(self):
        return self.folder / f"{self.name}.spice.in"

    @property
    def generator(self):
        return self.folder / "layout.py"

    @property
    def benches(self):
        return self.folder / "benches"

    @property
    def stub(self):
        return self.benches / "bias_stub.spice"

    @property
    def limits(self):
        return Path("signoff") / f"{self.name}.limits.toml"

    def outputs(self, build="build"):
        """The netlist, the pre-layout netlist, the size parameters and the GDS, in the block's build folder."""
        folder = Path(build) / self.name
        return {"netlist": folder / f"{self.name}.spice", "prelayout": folder / f"{self.name}_prelayout.spice",
                "params": folder / f"{self.name}_sizes.spice", "gds": folder / f"{self.name}.gds"}
