# Parameters of the grader's KLayout scripts: `klayout -b -r SCRIPT -rd k=v`
# puts them in the script's globals, `$PYTHON_EXE SCRIPT k=v` in sys.argv;
# a script reads them the same way under either.
import sys


def params(scope, keys, **defaults):
    p = {k: scope[k] for k in keys if isinstance(scope.get(k), str)}
    for arg in sys.argv[1:]:
        if "=" in arg:
            k, v = arg.split("=", 1)
            p[k] = v
    for k, v in defaults.items():
        p.setdefault(k, v)
    return p
