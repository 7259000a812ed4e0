import argparse
import re
import sys

from murva import model


def stamp(source, target, commit):
    """A model bench's parameters as a stated model, with the commit that they were made on."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise ValueError(f"{commit!r} is not a commit")
    params = model.Params.from_json(source)
    if "strobe" not in params.source or "run" not in params.source:
        raise ValueError(f"{source}: the source field names no strobe table method or run")
    params.source["commit"] = commit
    params.to_json(target)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keep a model bench's params.json as a stated model.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args(argv)
    try:
        stamp(arguments.source, arguments.target, arguments.commit)
    except (OSError, ValueError) as failure:
        print(f"stamp: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
