def pytest_addoption(parser):
    parser.addoption("--tables", default=None,
                     help="a folder of full tables built by `retab tables`; the table tests sweep the short grid when it is not given")
