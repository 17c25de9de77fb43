import re


def assert_fails(result, message):
    code, figures, err = result
    assert code != 0
    assert figures == {}
    assert re.search(message, err), err
