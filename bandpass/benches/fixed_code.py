"""f0, Q and centre gain at code 7 without the trim search, 5 uA."""

from .common import emit, main, seed
from .response import measure_response

CODE = 7
IDC = "5u"


def fixed_code(where):
    emit("code", CODE)
    start = seed(where, CODE)
    measure_response(where, CODE, IDC, start, name="fixed_code")


if __name__ == "__main__":
    main(fixed_code)
