import os, sys
for k, v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"):
        print(k, "=", v, file=sys.stderr)
sys.exit(1)
