# ----------------------------------------------------------------------
# toml_json.py  TOML on standard input to JSON on standard output
# ----------------------------------------------------------------------

import datetime
import json
import sys

try:
    import tomllib
except ImportError:
    sys.exit(f"tomllib needs Python 3.11 or later, not {sys.version.split()[0]}")


# Floats stay as written (1.20, not 1.2), because the decks and the
# Liberty print them as text.
def float_text(text):
    return text.replace("_", "")


# Dates and times have no JSON form, so they go out as RFC 3339 text
def date_text(value):
    if isinstance(value, (datetime.datetime, datetime.date, datetime.time)):
        return value.isoformat()
    raise TypeError(f"no JSON form for {type(value).__name__}")


try:
    document = tomllib.load(sys.stdin.buffer, parse_float=float_text)
except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
    sys.exit(str(error))

text = json.dumps(document, default=date_text, ensure_ascii=False)
sys.stdout.buffer.write(text.encode("utf-8"))
