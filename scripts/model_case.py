"""Copy the parameters that a model bench run wrote into a test case, with where they came from."""

import argparse
import json
import sys
from pathlib import Path

from model.channel import ParameterError, check_parameters


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=Path, help="parameters.json of a model bench run")
    parser.add_argument("corner")
    parser.add_argument("run", help="the command that made the run")
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()

    try:
        parameters = json.loads(arguments.parameters.read_text())
        check_parameters(parameters)
    except (OSError, ValueError, ParameterError) as error:
        print(f"model_case: {error}", file=sys.stderr)
        return 2
    case = {
        "generator": "benches/model_bench.py, copied by scripts/model_case.py",
        "run": arguments.run,
        "corner": arguments.corner,
        "parameters": parameters,
    }
    arguments.target.write_text(json.dumps(case, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
