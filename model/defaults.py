import argparse
import json
import re
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))

import verilator  # noqa: E402

SET = "model_parameters.json"
# six significant digits move the least dividing input by far less than the bench's 0.5 % search step
DIGITS = 6


def parameter_set(source):
    """The parameter set that the model bench wrote, from its JSON file or the run folder that holds
    it."""
    source = Path(source)
    if source.is_dir():
        found = sorted(source.rglob(SET))
        if len(found) != 1:
            raise ValueError(f"{source} holds {len(found)} files named {SET}, not one")
        source = found[0]
    try:
        return json.loads(source.read_text()), source
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read the parameter set {source}: {error}")


def type_out(text, parameters):
    """The model's source with the default of each parameter of the set replaced by its value."""
    for name, value in verilator.declarations(parameters, DIGITS).items():
        pattern = re.compile(rf"^(\s*parameter (?:int|real) {name}(?: \[POINTS\])? = ).*?(,?)$", re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + value + match.group(2), text)
        if count != 1:
            raise ValueError(f"the model declares {name} {count} times, not once")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="types the model bench's parameter set out as the "
                                                 "model's parameter defaults")
    parser.add_argument("source", help=f"{SET} of a model bench run at tt, or a folder that holds one")
    parser.add_argument("--model", default=str(MODEL / "prescaler.sv"))
    arguments = parser.parse_args(argv)
    try:
        parameters, source = parameter_set(arguments.source)
        model = Path(arguments.model)
        model.write_text(type_out(model.read_text(), parameters))
    except (OSError, ValueError) as error:
        print(f"defaults: {error}", file=sys.stderr)
        return 1
    print(f"{model}: defaults typed out from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
