# ==============================================================================
#  cli.py  --  command-line parser and error exit
# ==============================================================================

import argparse
import functools
import sys


class Parser(argparse.ArgumentParser):
    """Parser of python3 -m MODULE, whose errors are one line on stderr."""

    def __init__(self, module, **options):
        options.setdefault("prog", f"python3 -m {module}")
        super().__init__(**options)
        self.module = module

    def add_subparsers(self, **options):
        options.setdefault("parser_class", functools.partial(Parser, self.module))
        return super().add_subparsers(**options)

    # Usage errors are kept to one line on stderr, as for run errors.
    def error(self, message):
        self.exit(2, f"{self.module}: {message}\n")

    def run(self, work, args, errors, one_line=False):
        """Exit status of work(args), with one of errors reported on stderr.

        With one_line, any other exception is reported as well, after its
        type name, and each message is folded onto a single line.
        """
        others = Exception if one_line else ()
        try:
            work(args)
            return 0
        except errors as error:
            failure, kind = error, ""
        except others as error:
            failure, kind = error, f"{type(error).__name__}: "

        text = " ".join(str(failure).split()) if one_line else str(failure)
        print(f"{self.module}: {kind}{text}", file=sys.stderr)
        return 1
