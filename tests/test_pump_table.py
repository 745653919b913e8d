import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from common import BenchError  # noqa: E402

TABLE = """
  function automatic logic [1:0] pump_step(input logic [3:0] code);
    case (code)
      4'd0, 4'd1, 4'd2:  return 2'd0;
      4'd3:              return 2'd3;
      default:           return 2'd1;
    endcase
  endfunction
"""


def test_known_table():
    table = loop.pump_table(TABLE)
    assert [table[code] for code in range(16)] == [0, 0, 0, 3] + [1] * 12


def test_the_logic_table_covers_every_band():
    table = loop.pump_table(loop.SEQUENCER.read_text())
    assert sorted(table) == list(range(16))
    assert set(table.values()) <= {0, 1, 2, 3}
    # slower bands never get less current
    assert all(table[code] <= table[code + 1] for code in range(15))


def test_missing_or_incomplete_table_fails():
    with pytest.raises(BenchError):
        loop.pump_table("module nothing; endmodule")
    with pytest.raises(BenchError):
        loop.pump_table(TABLE.replace("default:           return 2'd1;", ""))
    with pytest.raises(BenchError):
        loop.pump_table(TABLE.replace("4'd3:", "4'd2:"))
