# ----------------------------------------------------------------------------
# __main__.py: command line of the boxa package
# ----------------------------------------------------------------------------

import importlib
import sys

COMMANDS = {
    "layout":  "boxa.layout",
    "lef":     "boxa.lef",
    "liberty": "boxa.liberty",
    "verilog": "boxa.verilog",
    "truth":   "boxa.truth",
    "compare": "boxa.compare",
    "settle":  "boxa.settle",
    "characterise": "boxa.characterise",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m boxa {{{'|'.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
