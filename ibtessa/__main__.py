from ibtessa.cli import main

raise SystemExit(main())
