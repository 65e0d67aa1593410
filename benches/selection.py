"""The channel that a bench simulates, named by its --channel option (default a)."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

BENCHES = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Channel:
    name: str
    top: str
    target_hz: float
    tone_clocks: int
    strobe_clocks: tuple
    logic: str
    offset_logic: str
    # parameters that the top passes to shared leaves, for decks that wire the leaves themselves
    leaf_parameters: dict = field(default_factory=dict)

    @property
    def scale(self):
        """Time scale of the channel's tone against that of channel a."""
        return self.tone_clocks // 8


CHANNELS = {
    "a": Channel("a", "abc_channel", 4096.0, 8, (2, 6), "build/cosim", "build/cosim_offset"),
    "b": Channel("b", "abc_channel_b", 2048.0, 16, (4, 12), "build/cosim_b", "build/cosim_b_offset",
                 {"abc_bias": "dac_units=2", "abc_envelope": "mean_caps=2"}),
}


def parse(arguments):
    """The channel named in a bench's arguments; any other argument is an error."""
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="a")
    return CHANNELS[parser.parse_args(arguments).channel]


# only a bench script reads its command line, so that pytest and other importers keep channel a
SELECTED = parse(sys.argv[1:]) if Path(sys.argv[0]).resolve().parent == BENCHES else CHANNELS["a"]
