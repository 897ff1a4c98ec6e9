# Command line help
import argparse
import re

import pytest

from readyramp import cli


class Parsed(Exception):
    pass


def subcommands(monkeypatch):
    """Return {name: parser} of every ready-ramp subcommand, taken from the parser that cli.main builds."""
    def stop(parser, *args, **kwargs):
        raise Parsed(parser)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", stop)
    with pytest.raises(Parsed) as parsed:
        cli.main([])
    parser = parsed.value.args[0]
    [action] = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    return action.choices


def option_help(parser):
    """Return {option: its help text as --help prints it, on one line}."""
    text = parser.format_help()
    section = " ".join(text[text.index("options:"):].split())
    options = [action for action in parser._actions if action.option_strings and action.dest != "help"]
    starts = [section.index(f"{action.option_strings[-1]} {action.metavar or action.dest.upper()}")
              if action.nargs != 0 else section.index(action.option_strings[-1]) for action in options]
    ends = starts[1:] + [len(section)]
    return {action.option_strings[-1]: section[start:end] for action, start, end in zip(options, starts, ends)}


def test_every_option_shows_its_default(monkeypatch):
    commands = subcommands(monkeypatch)
    assert commands
    for name, parser in commands.items():
        helps = option_help(parser)
        print(f"{name}: {len(helps)} options")
        assert helps, f"{name} has no options"
        for option, text in helps.items():
            assert re.search(r"\(default: [^)]+\)", text), f"ready-ramp {name} {option}: {text}"


def test_every_subcommand_says_what_it_reads_and_writes(monkeypatch):
    for name, parser in subcommands(monkeypatch).items():
        description = parser.description or ""
        print(f"{name}: {description}")
        assert re.search(r"\b(reads|runs)\b", description, re.I), f"ready-ramp {name} says nothing of its input"
        assert re.search(r"\b(writes|prints)\b", description, re.I), f"ready-ramp {name} says nothing of its output"


def test_help_exits_cleanly(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["tables", "--help"])
    assert stop.value.code == 0
    assert "(default: build/tables)" in capsys.readouterr().out
