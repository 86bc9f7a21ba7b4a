import pytest


def refusal(generator, changes, tmp_path, **params):
    """The message with which the generator refuses the changed parameters; it must have written no views."""
    views = tmp_path / 'views'
    with pytest.raises(ValueError) as error:
        generator(**dict(params, schematic_dir=str(views), **changes))
    assert not views.exists()
    return str(error.value)
