import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import unary_cout  # noqa: E402

# b4's 8 I_u on outp, I_u a sixteenth of the reference's 251 uA
I_ON = 8 * 251e-6 / 16

if __name__ == "__main__":
    unary_cout.main(I_ON)
