"""Study decks at the project's kit"""
import argparse
from pathlib import Path

from mesta import spice


def run(deck, folder):
    """Run one deck with the kit's start-up file and return its printed figures."""
    figures, _ = spice.run(Path(deck).read_text(), folder)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    folder = arguments.folder or Path("build") / "studies" / arguments.deck.stem
    print(f"running {arguments.deck} in {folder}")
    for name, value in run(arguments.deck, folder).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
