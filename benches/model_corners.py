"""Writes the model's parameter sets for every locked corner from the model bench's run folders."""

import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402
from model_parameters import corners_file, read_parameter_file  # noqa: E402


def locked_corners(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    corners = []
    for corner in limits.get("corner", []):
        try:
            corners.append((corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: a corner lacks its name, process, vdd or temp") from None
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's folder, one folder a corner")
    parser.add_argument("--limits", required=True, help="the locked limits file with the corners")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    try:
        corners = locked_corners(arguments.limits)
        runs = {}
        for name, *_ in corners:
            path = os.path.join(arguments.runs, name, "model_parameters.txt")
            try:
                with open(path, encoding="ascii") as handle:
                    runs[name] = read_parameter_file(handle.read(), path)
            except OSError as error:
                raise MeasureError(f"{path}: {error.strerror}") from None
        text = corners_file(corners, runs)
    except MeasureError as error:
        print(f"model_corners: {error}", file=sys.stderr)
        return 1
    # written whole or not at all
    temporary = arguments.output + ".new"
    with open(temporary, "w", encoding="ascii") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
