"""Post step for a deck that prints its own figures: fails where ngspice's operating point fell
back to its transient one, which measure.run checks before any post script's measurement."""

import measure


if __name__ == "__main__":
    measure.run(lambda folder: None)
