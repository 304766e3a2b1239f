"""Recipes with values changed in their text"""

import re


def with_values(text, values):
    """The recipe text with each "table.key" of values set, inside its own table only."""
    for name, value in values.items():
        table, key = name.split(".")
        start = re.search(rf"(?m)^\[{table}\]$", text)
        assert start, f"the recipe holds no [{table}]"
        following = re.compile(r"(?m)^\[").search(text, start.end())
        end = following.start() if following else len(text)
        part, count = re.subn(rf"(?m)^({key} = )\S+", rf"\g<1>{value}", text[start.end():end])
        assert count == 1, f"the recipe holds no {name}"
        text = text[:start.end()] + part + text[end:]
    return text
